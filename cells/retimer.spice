.subckt retimer clkin q qb dpp dpn dnn dnp clk dout pd rst vdd vss
* each finger as drawn, with its drawn junctions

* power-down and reset levels, drawn once in each row
xqpdn qpdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xqpdp qpdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqenn1 qen pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en is pd nor rst, minimum
xqenp1 qenh pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqenn2 qen rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqenp2 qen rst qenh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqoffn qoff qen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqoffp qoff qen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbpdn bpdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqpdn
xbpdp bpdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqpdp
xbenn1 ben pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqenn1
xbenp1 benh pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqenp1
xbenn2 ben rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqenn2
xbenp2 ben rst benh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqenp2
xboffn boff ben vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqoffn
xboffp boff ben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xqoffp

* clock buffer, one half in each row; the first stage is a nand of clkin and pd's inverse
xc1f1 qckf qpdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.435 pd=2.04 ps=3.58 $ footer, 3 um in each row, as wide as the clkin fingers it feeds
xc1f2 qckf qpdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.435 pd=2.04 ps=3.58
xc1f3 bckf bpdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.435 pd=2.04 ps=3.58
xc1f4 bckf bpdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.435 pd=2.04 ps=3.58
xc1u1 ck1 qpdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.54 pd=4.58 ps=2.54 $ holds ck1 high in power-down; as wide as the clkin pfets, which share its diffusion
xc1u2 ck1 qpdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.54 pd=4.58 ps=2.54
xc1u3 ck1 bpdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.54 pd=4.58 ps=2.54
xc1u4 ck1 bpdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.54 pd=4.58 ps=2.54
xc1n1 ck1 clkin qckf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.405 pd=1.79 ps=2.04 $ 6 um in all, twice the inverter's 3 um, for the footer in series
xc1n2 ck1 clkin qckf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.405 pd=1.79 ps=2.04
xc1n3 ck1 clkin bckf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.405 pd=1.79 ps=2.04
xc1n4 ck1 clkin bckf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.405 pd=1.79 ps=2.04
xc1p1 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.54 pd=2.29 ps=2.54 $ twice the n width
xc1p2 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.54 pd=2.29 ps=2.54
xc1p3 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.54 pd=2.29 ps=2.54
xc1p4 ck1 clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.54 pd=2.29 ps=2.54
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

* flip-flop on q, master transparent while clk is high; its master is the only one that decides, so a decision
* still moving at the falling edge resolves in one latch and moves the dac late at worst, never one half alone.
* qm1's only gate load is one inverter, so qm1 follows a q that settles late within a small part of the half
* period and regenerates fast once the keeper closes; the master inverters take qm1's complement, qmb, and its
* buffered copy, qmc
xqmn q clk qm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, for qm1's light load
xqmp q clkn qm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, as xqmn
xqbn qmb qm1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ qm1's complement, apart from qm2, which the slave disturbs at the falling edge; 0.7 um for the master inverter on qb and qmc's buffer, about 17 ff of gate
xqbp qmb qm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ three times the n width
xqin1 qm2 qmc vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08 $ on qmc, qm1's buffered copy; 3 um in all, drives the slave node and its wiring through the slave gate
xqin2 qm2 qmc vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqin3 qm2 qmc vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqin4 qm2 qmc vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xqip1 qm2 qmc vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08 $ three times the n width because the pfet is the weak one at slow_cold
xqip2 qm2 qmc vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xqip3 qm2 qmc vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xqip4 qm2 qmc vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xqkn1 qm1 qm2 qmk vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.105 pd=2.58 ps=1.21 $ master hold, clocked; lvt and 1 um so that a level sampled near the trip point regenerates fast at slow_cold
xqkn2 qmk clkn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.105 as=0.54 pd=1.21 ps=3.08 $ as xqkn1
xqkp1 qm1 qm2 qmkp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.105 pd=2.58 ps=1.21 $ 0.35 um, the lvt pfet's shortest, and the n gates match it
xqkp2 qmkp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.105 as=0.54 pd=1.21 ps=3.08 $ as xqkp1
xqfn qm1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forces the master low in power-down, where clk stays low; minimum, stronger than the keeper's two series pfets
xqfp qm1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off, matches xbfp's load
xqsn1 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04 $ slave gate, 3 um in all; the falling edge waits for clkn, so the nfet is half the pfet rather than a third
xqsn2 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqsn3 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xqsn4 qm2 clkn qs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04
xqsp1 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ 6 um in all, passes the rising edge, which is the slow one
xqsp2 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xqsp3 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xqsp4 qm2 clk qs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79

* the same devices on qb, but its master inverter takes qmb, so bm2 is qm2's complement and the slave on this
* side follows the master on q. The master on qb decides nothing: it stays as qb's load, and its keeper
* follows bm2. This side's complement stage is qm1's buffer: it takes qmb and gives qmc, the input of the
* master inverter on q
xbmn qb clk bm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xqmn
xbmp qb clkn bm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xqmp
xbbn qmc qmb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matches xqbn; drives the master inverter on q, 12 um of gate
xbbp qmc qmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ matches xqbp
xbin1 bm2 qmb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08 $ matches xqin; qmb and qmc are static by the falling edge, so the buffer between them adds no skew
xbin2 bm2 qmb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbin3 bm2 qmb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbin4 bm2 qmb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.2175 pd=1.04 ps=2.08
xbip1 bm2 qmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08 $ matches xqip
xbip2 bm2 qmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xbip3 bm2 qmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.32625 pd=2.54 ps=2.54
xbip4 bm2 qmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.32625 as=0.6525 pd=2.54 ps=5.08
xbkn1 bm1 bm2 bmk vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.105 pd=2.58 ps=1.21 $ matches xqkn1
xbkn2 bmk clkn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.105 as=0.54 pd=1.21 ps=3.08 $ matches xqkn2
xbkp1 bm1 bm2 bmkp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.105 pd=2.58 ps=1.21 $ matches xqkp1
xbkp2 bmkp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.105 as=0.54 pd=1.21 ps=3.08 $ matches xqkp2
xbfn bm1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, matches xqfn's load
xbfp bm1 bpdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets this master high in power-down, as its keeper also does once xqfn has set qm1 low, so no node of it floats
xbsn1 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04 $ matches xqsn
xbsn2 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbsn3 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
xbsn4 bm2 clkn bs1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.10875 pd=2.08 ps=1.04
xbsp1 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ matches xqsp
xbsp2 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xbsp3 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xbsp4 bm2 clk bs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79

* the two slave nodes are held by this cross-coupled pair alone, so they cross together and hold opposite levels
xxsqn bs1 qs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the slave gates
xxsqp bs1 qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width
xxsbn qs1 bs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xxsqn
xxsbp qs1 bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xxsqp

* dac drivers, one for each switch gate; with en low the nand pulls its pfet gate high and the nor
* holds its nfet gate low
xnpf1 qdf qen vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ footer of the nand, 3.2 um in all, one finger on each side of the stack
xnpf2 qdf qen vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnpu1 dnp qen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnpu2 dnp qen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpn1 dnp qs1 qdf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ 3 um in series with the footer, falling edge into about 45 ff of pfet switch gate
xnpn2 dnp qs1 qdf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xnpp1 dnp qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08 $ 7.5 um in all, as the shared driver had
xnpp2 dnp qs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08
xnnn1 dnn qs1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ 1.2 um in all for the nfet switch's gate of about 5 ff
xnnn2 dnn qs1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78
xnnp1 dnn qs1 qdh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ 3 um in series with the header: the nfet switch turns on late in its gate's rise, so that edge comes early
xnnp2 dnn qs1 qdh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xnnh1 qdh qoff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ header of the nor, 6 um in four fingers
xnnh2 qdh qoff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xnnh3 qdh qoff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xnnh4 qdh qoff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xnnd1 dnn qoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ static, minimum
xnnd2 dnn qoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnnd3 dnn qoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnnd4 dnn qoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xppf1 bdf ben vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches xnpf
xppf2 bdf ben vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xppu1 dpp ben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xnpu
xppu2 dpp ben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppn1 dpp bs1 bdf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xnpn
xppn2 dpp bs1 bdf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xppp1 dpp bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08 $ matches xnpp
xppp2 dpp bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=0.54375 as=1.0875 pd=4.04 ps=8.08
xpnn1 dpn bs1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xnnn
xpnn2 dpn bs1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78
xpnp1 dpn bs1 bdh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xnnp
xpnp2 dpn bs1 bdh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xpnh1 bdh boff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xnnh
xpnh2 bdh boff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xpnh3 bdh boff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xpnh4 bdh boff vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xpnd1 dpn boff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ matches xnnd
xpnd2 dpn boff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xpnd3 dpn boff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xpnd4 dpn boff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* output, low in power-down, with a matching dummy on the other slave to keep its load equal
xon dout qs1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ drives one kit inverter; 1.4 um because its gate, with its dummy's on bs1, is the slave nodes' load that sets the rising node's delay and so balances the dac's pfet and nfet switches
xop dout qs1 qoh vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice the n width
xoh1 qoh pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ header, 1.68 um in all, so dout still rises within a few hundred ps
xoh2 qoh pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xod1 dout pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ static, minimum
xod2 dout pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xyn spare bs1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matches xon
xyp spare bs1 boh vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xop
xyh1 boh pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ matches xoh
xyh2 boh pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xyd1 spare pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ matches xod
xyd2 spare pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends retimer
