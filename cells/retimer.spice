.subckt retimer clkin q qb d db clk dout vdd vss
* each finger as drawn, with its drawn junctions

* clock buffer, one half in each row
xc1n1 ck1 clkin vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08 $ 3 um in all, sized for c2 and the wiring of ck1; still light on the 50 ohm source
xc1n2 ck1 clkin vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xc1n3 ck1 clkin vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xc1n4 ck1 clkin vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xc1p1 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ twice the n width
xc1p2 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xc1p3 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xc1p4 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xc2n1 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.32625 pd=1.415 ps=2.83 $ 9 um in all: the comparator tail and resets, both flip-flops and about 15 ff of clock wiring
xc2n2 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.16312 pd=1.415 ps=1.415
xc2n3 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.16312 pd=1.415 ps=1.415
xc2n4 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.32625 pd=1.415 ps=2.83
xc2n5 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.32625 pd=1.415 ps=2.83
xc2n6 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.16312 pd=1.415 ps=1.415
xc2n7 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.16312 pd=1.415 ps=1.415
xc2n8 clk ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.15 ad=0.16312 as=0.32625 pd=1.415 ps=2.83
xc2p1 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08 $ twice the n width
xc2p2 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xc2p3 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xc2p4 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xc2p5 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xc2p6 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xc2p7 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xc2p8 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xc3n1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ 4 um in all, for about 11 ff of wiring on clkn, which opens the slave gate's nfet
xc3n2 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xc3n3 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xc3n4 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xc3p1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ twice the n width
xc3p2 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xc3p3 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xc3p4 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* flip-flop on q, master transparent while clk is high
xqmn q clk qm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ q is settled long before the edge
xqmp q clkn qm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, as xqmn
xqin1 qm2 qm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08 $ 3 um in all; drives the slave node and its wiring through the slave gate
xqin2 qm2 qm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqin3 qm2 qm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqin4 qm2 qm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xqip1 qm2 qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08 $ three times the n width because the pfet is the weak one at slow_cold
xqip2 qm2 qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xqip3 qm2 qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xqip4 qm2 qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xqkn1 qm1 qm2 qmk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 $ master hold, clocked
xqkn2 qmk clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.2268 pd=0.63 ps=1.92 $ minimum
xqkp1 qm1 qm2 qmkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 $ minimum
xqkp2 qmkp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.2268 pd=0.63 ps=1.92 $ minimum
xqsn1 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04 $ slave gate, 3 um in all; the falling edge waits for clkn, so the nfet is half the pfet rather than a third
xqsn2 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqsn3 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqsn4 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04
xqsp1 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ 6 um in all, passes the rising edge, which is the slow one
xqsp2 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xqsp3 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xqsp4 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xqs2n qs2 qs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1134 pd=1.42 ps=0.96 $ keeper inverter, minimum
xqs2p qs2 qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1134 pd=1.42 ps=0.96 $ keeper inverter, minimum
xqskn1 qs1 qs2 qsk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 $ slave hold, clocked
xqskn2 qsk clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1134 pd=0.63 ps=0.96 $ minimum
xqskp1 qs1 qs2 qskp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 $ minimum
xqskp2 qskp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1134 pd=0.63 ps=0.96 $ minimum

* same flip-flop on qb
xbmn qb clk bm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xqmn
xbmp qb clkn bm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xqmp
xbin1 bm2 bm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08 $ matches xqin
xbin2 bm2 bm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbin3 bm2 bm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbin4 bm2 bm1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xbip1 bm2 bm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08 $ matches xqip
xbip2 bm2 bm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xbip3 bm2 bm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xbip4 bm2 bm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xbkn1 bm1 bm2 bmk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 $ matches xqkn1
xbkn2 bmk clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.2268 pd=0.63 ps=1.92 $ matches xqkn2
xbkp1 bm1 bm2 bmkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 $ matches xqkp1
xbkp2 bmkp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.2268 pd=0.63 ps=1.92 $ matches xqkp2
xbsn1 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04 $ matches xqsn
xbsn2 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbsn3 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbsn4 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04
xbsp1 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ matches xqsp
xbsp2 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xbsp3 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xbsp4 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xbs2n bs2 bs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1134 pd=1.42 ps=0.96 $ matches xqs2n
xbs2p bs2 bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1134 pd=1.42 ps=0.96 $ matches xqs2p
xbskn1 bs1 bs2 bsk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 $ matches xqskn1
xbskn2 bsk clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1134 pd=0.63 ps=0.96 $ matches xqskn2
xbskp1 bs1 bs2 bskp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 $ matches xqskp1
xbskp2 bskp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1134 pd=0.63 ps=0.96 $ matches xqskp2

* the two slave nodes are cross-coupled so that they cross together
xxsqn bs1 qs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the slave gates
xxsqp bs1 qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width
xxsbn qs1 bs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xxsqn
xxsbp qs1 bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xxsqp

* dac drivers, cross-coupled again at d and db
* the drivers' p to n ratio of 3.75 makes the rising gate edge early enough to cancel the nfet dac switch
* turning on later than the pfet, so dacp and dacn cross within a few ps at every corner
xdn1 d qs1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ 2 um in all, about 45 ff of dac switch gates
xdn2 d qs1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xdp1 d qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08 $ 7.5 um in all, sets the dac rise against fall delay
xdp2 d qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08
xdbn1 db bs1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ matches xdn
xdbn2 db bs1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xdbp1 db bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08 $ matches xdp
xdbp2 db bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08
xxdn db d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, only pulls the crossing together
xxdp db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.4 times the n width
xxdbn d db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xxdn
xxdbp d db vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xxdp

* output, with a matching dummy on the other slave to keep its load equal
xon dout qs1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one kit inverter of load
xop dout qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the n width
xyn spare bs1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xon
xyp spare bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xop
.ends retimer
