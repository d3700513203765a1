.subckt summer y1p y1n y2p y2n dacp dacn sump sumn vss
* weights g_s1 : g_s2 : g_0 = a1/g1 : a2/g2 : k0 = 9.46 : 12.45 : 1.28 (budget at tt), every branch compensated to tau = 4 ns
* long branches are split in four so the body capacitance is spread along them as drawn
* each mim has its top plate on the sum node and its met3 bottom plate on the driven side, so the plate's
* capacitance to the substrate loads the integrator outputs and taps instead of adding lag at the sum node

* first integrator, r_s1 = 100 kohm
xr1p1 y1p r1p1 vss sky130_fd_pr__res_high_po w=0.35 l=24.10 $ 25 kohm quarter, minimum width keeps body capacitance low
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xr1p4 r1p3 sump vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xc1p sump y1p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF, 4 ns / 100 kohm
xr1n1 y1n r1n1 vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xr1n4 r1n3 sumn vss sky130_fd_pr__res_high_po w=0.35 l=24.10
xc1n sumn y1n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* second integrator, r_s2 = 76.0 kohm
xr2p1 y2p r2p1 vss sky130_fd_pr__res_high_po w=0.35 l=18.08 $ 19.0 kohm quarter
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xr2p4 r2p3 sump vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xc2p sump y2p sky130_fd_pr__cap_mim_m3_1 w=4.98 l=4.98 $ 52.6 fF, 4 ns / 76.0 kohm
xr2n1 y2n r2n1 vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xr2n4 r2n3 sumn vss sky130_fd_pr__res_high_po w=0.35 l=18.08
xc2n sumn y2n sky130_fd_pr__cap_mim_m3_1 w=4.98 l=4.98

* direct path attenuator across the dac levels, 1/7 per side
* a 700 kohm resistor from the dac would put about 75 fF of body on the sum node and arrive too late,
* so the dac swing is divided first and the branch resistor stays near r_s1
xrap dacp tapp vss sky130_fd_pr__res_high_po w=0.35 l=29.11 $ 30 kohm, 11 ua from the references
xrb tapp tapn vss sky130_fd_pr__res_high_po w=0.35 l=9.06 $ 10 kohm, (10/2)/(30+10/2) = 1/7 per side
xran dacn tapn vss sky130_fd_pr__res_high_po w=0.35 l=29.11

* direct path, crossed so that a high bit lowers sump - sumn; 101.2 kohm plus the 4.3 kohm tap
xr0p1 tapp r0p1 vss sky130_fd_pr__res_high_po w=0.35 l=24.40 $ 25.3 kohm quarter
xr0p2 r0p1 r0p2 vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xr0p3 r0p2 r0p3 vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xr0p4 r0p3 sumn vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xc0p sumn tapp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, sized on summer_lag so the direct path's ratio at fs/2 matches the first integrator's
xr0n1 tapn r0n1 vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xr0n2 r0n1 r0n2 vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xr0n3 r0n2 r0n3 vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xr0n4 r0n3 sump vss sky130_fd_pr__res_high_po w=0.35 l=24.40
xc0n sump tapn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends summer
