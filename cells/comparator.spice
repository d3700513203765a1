.subckt comparator inp inn clk q qb vdd vss

* strongarm latch
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.63 as=1.31 pd=14.15 ps=11.32 $ stays in triode so the input pair sets the current; 9 um, eight fingers, for 0.6 ns at slow_cold with the drawn wiring
xinp xl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ lvt for current at 0.81 v common mode; 8 um, two 4 um fingers on one drain, for 0.6 ns at slow_cold with the drawn wiring
xinn xr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ matches xinp
xnl outl outr xl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so regeneration starts while xl and xr are still high
xnr outr outl xr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xnl
xpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ small to keep the output nodes light
xpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches xpl

* reset while clk is low
xrol outl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, has half a cycle
xror outr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrxl xl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears the inner nodes so no decision is remembered
xrxr xr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output buffers
* a nand gate on outl or outr loads it according to the stored bit and gives hysteresis,
* so each output drives an inverter that is in the same state on both sides at every decision
xbl1n sl outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58 $ light load on the regenerating node
xbl1p sl outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the n width, so sl rises early in outl's fall
xbr1n sr outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58 $ matches xbl1n
xbr1p sr outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbl1p
xbl2n slb sl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of two into the latch
xbl2p slb sl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width
xbr2n srb sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbl2n
xbr2p srb sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbl2p

* sr nand latch, slb falls when inp > inn
xnq1 q qb nq vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ stacked pair; q falls only after qb has risen, so this path sets the slower decision
xnq2 nq slb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ stacked pair
xpq1 q slb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ sets q quickly once slb falls
xpq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ feedback only
xnb1 qb q nb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches xnq1
xnb2 nb srb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches xnq2
xpb1 qb srb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ matches xpq1
xpb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xpq2
.ends comparator
