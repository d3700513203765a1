* three nets, values chosen so each net's sum is known
.subckt pair outp outn vss
X0 outp outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 outp vss 2.5e-15
C1 outn vss 2f
C2 outp outn 500a
.ends
