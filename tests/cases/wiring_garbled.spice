.subckt pair outp outn vss
C0 outp vss 2.5e-15
C1 outn vss two
.ends
