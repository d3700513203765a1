# Bank layout: met3 area at the stub landings

## Failure
The first complete drawings of bank1 and bank2 (layout/bank.py, checked with `signoff run signoff/ota1.toml --only drc`) failed met3.6 in both decks, 17 times in KLayout and 51 times in Magic for each bank. Every met4 stub from the capacitors lands on its switch line through a via3 and via2 stack, and the met3 between the two cuts is only the cuts' landing pads, 0.38 by 0.32 µm, under the 0.24 µm² minimum.

## Fix
A 0.5 µm square of met3 is placed at every stack, as at OTA1's vz stack. Both banks then have no DRC error in the kit's KLayout deck or in Magic's full rules, and LVS matches with 33 devices and 8 ports each.
