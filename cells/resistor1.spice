.subckt resistor1 inp inn dacp dacn outp outn vss
* one array of bars of one width, four per resistor and interleaved abcddcba twice, so ends, width bias
* and gradients cancel in r_dac/r_in, which sets the modulator's gain
* w=0.69 keeps the body capacitance on the virtual ground and the dac path's rc at half of w=1's, and
* leaves 0.3% mismatch per resistor (0.04 db of gain), where the thermal noise is set by r alone

* r_in, inp to outp and inn to outn
xinp1 inp inp1 vss sky130_fd_pr__res_high_po w=0.69 l=14.785 $ 7.5 kohm a bar, 30 kohm in all, set by the noise split
xinp2 inp1 inp2 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp3 inp2 inp3 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp4 inp3 outp vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn1 inn inn1 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn2 inn1 inn2 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn3 inn2 inn3 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn4 inn3 outn vss sky130_fd_pr__res_high_po w=0.69 l=14.785

* r_dac, dacp to outp and dacn to outn
* the dac switch also carries the summer attenuator's current and counts as 820 ohm in series, so
* each bar is 0.435 um shorter than r_in's and the resistor with its loaded switch matches r_in
xdacp1 dacp dacp1 vss sky130_fd_pr__res_high_po w=0.69 l=14.35 $ 7.3 kohm a bar, 29.18 kohm in all
xdacp2 dacp1 dacp2 vss sky130_fd_pr__res_high_po w=0.69 l=14.35
xdacp3 dacp2 dacp3 vss sky130_fd_pr__res_high_po w=0.69 l=14.35
xdacp4 dacp3 outp vss sky130_fd_pr__res_high_po w=0.69 l=14.35
xdacn1 dacn dacn1 vss sky130_fd_pr__res_high_po w=0.69 l=14.35
xdacn2 dacn1 dacn2 vss sky130_fd_pr__res_high_po w=0.69 l=14.35
xdacn3 dacn2 dacn3 vss sky130_fd_pr__res_high_po w=0.69 l=14.35
xdacn4 dacn3 outn vss sky130_fd_pr__res_high_po w=0.69 l=14.35
.ends resistor1
