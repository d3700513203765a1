.subckt resistor2 inp inn outp outn vss
* eight bars per side, each the same as r_in's, interleaved abba, so r_2 tracks r_in in its ends too

xinp1 inp inp1 vss sky130_fd_pr__res_high_po w=0.69 l=14.785 $ 7.5 kohm a bar, 60 kohm in all, a light load on ota1
xinp2 inp1 inp2 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp3 inp2 inp3 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp4 inp3 inp4 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp5 inp4 inp5 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp6 inp5 inp6 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp7 inp6 inp7 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinp8 inp7 outp vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn1 inn inn1 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn2 inn1 inn2 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn3 inn2 inn3 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn4 inn3 inn4 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn5 inn4 inn5 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn6 inn5 inn6 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn7 inn6 inn7 vss sky130_fd_pr__res_high_po w=0.69 l=14.785
xinn8 inn7 outn vss sky130_fd_pr__res_high_po w=0.69 l=14.785
.ends resistor2
