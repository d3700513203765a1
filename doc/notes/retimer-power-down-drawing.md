# Retimer layout checks after the power-down gating

## Failure
Three checks failed while the gated retimer was drawn.

- LVS: dout was shorted to bs1. The output's track had been put on the channel's lower level, where bs1's track runs on to the far slave link over the output stage.
- DRC li.3: the landing of qoff on the NOR header's gates stood 0.165 um from the header's drain contact, whose li ends 0.02 um past the diffusion.
- DRC poly.2: when the clock NAND's pfets were widened to 2 um, the poly bar joining its two pdb gates above the p row came 0.205 um from the ends of the clkin gates.

## Fix
dout runs on a met2 track over the n diffusions, where d ran before, and the slave links keep the channel's lower level to themselves. The qoff level sits 1.9 um above the p rows' bottom edge and the pdb level 2.6 um, so both landings clear the diffusions and gate ends below them.
