.subckt bank1 top bot b0 b1 b2 b3 rst vdd vss
* top is the virtual-ground side, so the switches see the least swing

* fixed part, two equal pieces at the ends of the unit rows
xf0 top bot sky130_fd_pr__cap_mim_m3_1 w=10.75 l=7.61 $ 170 fF each, which with the drawn plates' own coupling (about 21 fF) make 0.72 of 0.521 pF less about 15 fF of ota miller and outer wiring
xf1 top bot sky130_fd_pr__cap_mim_m3_1 w=10.75 l=7.61

* equal unit squares, bit k on 2^k of them
xc0_0 u0 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305 $ 24 fF, one step of 0.048 of nominal (25 fF) with its drawn plate and stub coupling
xc1_0 u1 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc1_1 u1 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc2_0 u2 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc2_1 u2 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc2_2 u2 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc2_3 u2 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_0 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_1 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_2 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_3 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_4 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_5 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_6 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305
xc3_7 u3 bot sky130_fd_pr__cap_mim_m3_1 w=3.305 l=3.305

* switches, one n and one p finger per unit, so every branch has the same r*c (about 0.1 ns at slow_cold)
xn0 top b0 u0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ lvt, so it still conducts at mid-supply at ss, 1.62 v, -40 c
xp0 top b0n u0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ twice the n width for equal on-resistance at mid-supply
xn1 top b1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.18 as=0.18 pd=1.29 ps=1.29
xp1 top b1n u1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.37 as=0.37 pd=1.71 ps=1.71
xn2 top b2 u2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.3 as=0.3 pd=1.87 ps=1.87
xp2 top b2n u2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.61 as=0.61 pd=2.29 ps=2.29
xn3 top b3 u3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.55 as=0.55 pd=3.03 ps=3.03
xp3 top b3n u3 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.1 as=1.1 pd=3.45 ps=3.45

* bit inverters for the pfet gates, static so minimum size
xi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* reset gate, top on the shared middle contact
xr0 top rst bot vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.7 ad=0.218 as=0.435 pd=0.29 ps=2.08 $ native, so two fingers of 1.5 um give 1.4 to 1.6 kohm at mid-supply at every corner, where 10 mv at 3.3 ua allows 3 kohm
xr1 top rst bot vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.7 ad=0.218 as=0.435 pd=0.29 ps=2.08 $ l of 0.7 rather than 0.5 keeps the channel shut at fast_hot with 0.4 v across the bank
.ends bank1
