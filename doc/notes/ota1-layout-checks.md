# OTA1 layout faults found by DRC and LVS while drawing

## Failures
The first complete drawings of OTA1 (layout/ota1.py, checked with `signoff run signoff/ota1.toml --only drc` and `signoff extract signoff/ota1.toml ota1`) failed in five ways.

1. Magic licon.7 at the side taps of the CMFB. The contacts of the short vertical tap strips were centred in the strip and came within 0.1 µm of its ends, where a p tap must overlap its contact by 0.12 µm in one direction.
2. Magic met1.6 and KLayout m1.6 on the gate pads of the reference and sense inverters. A poly contact's met1 pad was 0.26 by 0.29 µm (0.075 µm²), under the 0.083 µm² minimum, wherever no via landed on it.
3. met3.2 between the output drops. The outn and outp columns were 0.6 µm apart, so their via2 landing pads came 0.26 µm apart, and the met3 tracks under the resistors were at a 0.6 µm pitch with the same landing pads on them.
4. met3.6 at the vz stack, where the via2 and via3 landings alone are under 0.24 µm².
5. LVS found vcms shorted to vss. The compensation capacitor's met3 bottom plate (vss) reached over the sense capacitors' plate (vcms) by 0.8 µm. Once they were apart, Magic's capm.11 asked for 1.34 µm from a capm edge to unrelated met3.

## Fixes
1. The contacts stop 0.15 µm short of each strip end.
2. Every poly contact pad is 0.33 µm tall, and the reference and sense gates get their vias.
3. The drops are 0.8 µm apart and the tracks are at a 0.7 µm pitch.
4. A 0.5 µm square of met3 is placed at the vz stack.
5. The compensation capacitor starts 2.2 µm left of the matrix ring and the sense pair 0.5 µm right of the CMFB's edge, which leaves 1.4 µm from either capm to the other plate.

After these the layout has no DRC error in the kit's KLayout deck or in Magic's full rules, and LVS matches (signoff run signoff/ota1.toml).

## Rules that set the passives
The resistor bars stand at a 0.56 µm pitch, set by poly.2 (0.21 µm between bars) and li.3 (0.17 µm between the heads' li). Magic's poly.9 wants 0.48 µm from a bar to the tap ring, and 0.6 µm is used. One PSDM rectangle covers the bars and the ring, because separate ones would leave a gap under psdm.1's 0.38 µm. Two MIM bottom plates closer than 1.2 µm must be one met3 shape (capm.2b), so the two sense capacitors share one plate.
