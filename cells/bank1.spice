.subckt bank1 top bot b0 b1 b2 b3 vdd vss
* top is the virtual-ground side, so the switches see the least swing

* fixed part
xcfix top bot sky130_fd_pr__cap_mim_m3_1 w=13.27 l=13.27 $ 0.36 pF, 0.72 of 0.521 pF less about 15 fF of parallel parasitics (ota miller, wiring)

* binary units, 25 fF = 0.048 of nominal
xc0 u0 bot sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF, one step
xc1 u1 bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
xc2 u2 bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
xc3 u3 bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF

* switches, widths in proportion to the unit so every branch has the same r*c (about 0.1 ns at slow_cold)
xn0 top b0 u0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ lvt, so it still conducts at mid-supply at ss, 1.62 v, -40 c
xp0 top b0n u0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for equal on-resistance at mid-supply
xn1 top b1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 top b1n u1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2 top b2 u2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 top b2n u2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn3 top b3 u3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xp3 top b3n u3 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0

* bit inverters for the pfet gates, static so minimum size
xi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends bank1
