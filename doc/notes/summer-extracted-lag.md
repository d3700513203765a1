# Summer lag on its extraction

## Failure
The summer is drawn by layout/summer.py as two mirrored halves about the attenuator. Each branch is its own array of four bars with its compensation capacitor below, the sum bus runs in met2 between the arrays and the capacitors, and every capacitor has its met3 bottom plate on the driven side. The first drawing brought each sum port down to the bottom edge on a 7 µm met2 stub at the inner end of a 20 µm bus. Its extraction had 5.55 fF from each sum node to vss, and summer_lag at tt gave tau_prime_over_tau = 1.1445 against 1.0954 on the schematic (`signoff sim signoff/farloop.toml summer_lag --corner tt --schematic`, and the same bench with the summer extracted). The weights were unchanged, because the extracted bars have the schematic's lengths and the extraction holds capacitance only.

## Fix
The bus now ends at the outer sum ends, 15.3 µm per side, and the port leaves the inner capacitor's met4 top plate straight down to the bottom edge. Each sum node then has 4.78 fF to vss. The met2 bus accounts for about 1.3 fF of it. Most of the rest is the three bar heads with their pads and drops, which every drawn res_high_po end carries. The bottom plates stay on y1, y2 and the taps. With Magic's met3 coefficients, their plate areas would add about 3.9 fF per side to the sum nodes.

| net (extracted, per side) | wiring (fF) | to vss (fF) |
|---|---|---|
| sump, sumn | 13.08, 13.08 | 4.78 |
| y1p, y1n | 7.64, 7.64 | 4.66 |
| y2p, y2n | 8.54, 8.54 | 4.67 |
| tapp, tapn | 7.84, 9.08 | 4.83, 6.06 |

Each sum node's wiring also includes 2.1, 2.7 and 2.3 fF to y1, y2 and the tap. Most of it is Magic's coupling from the met4 top plate to the met3 bottom plate, which the kit's MIM model already holds. It makes each extracted branch about 5% slower than 4 ns, and the capacitors were left at their schematic sizes. tapn carries 1.2 fF more than tapp, because rb's top end reaches it over a riser. Behind the tap's 4.3 kOhm, that places a pole above 4 GHz.

The bench was run with the summer extracted (a configuration under build/ that gives the summer its layout, with the comparator from its schematic) and with `--schematic`.

| corner | tau_prime_over_tau, schematic | extracted | change |
|---|---|---|---|
| tt | 1.0954 | 1.1384 | +3.9% |
| slow_cold | 1.0887 | 1.1267 | +3.5% |
| fast_hot | 1.1001 | 1.1483 | +4.4% |

The weights agree exactly (0.30587, 0.40128 and 0.0413 at tt). direct_to_y1_hf reads 0.996, 0.990 and 1.001 at tt, slow_cold and fast_hot, inside the 0.9 to 1.1 of summer_direct_path. The lag stays within 10% of the value from which the loop coefficients were derived. Its excess over 1 has grown by 43 to 48%.

## With every cell drawn
The comparator was then redrawn with an 8 µm input pair (note "Comparator too slow once extracted"), and the loads between blocks were taken from the floorplan (3.1 fF on sump and 4.7 fF on sumn, where 5 fF each had been estimated). summer_lag on the same working tree, with every cell extracted (`python3 -m budget.collect`, which rewrote budget/blocks) and with `--schematic` (`signoff sim signoff/farloop.toml summer_lag --corner tt,slow_cold,fast_hot --schematic`):

| corner | tau_prime_over_tau, schematic | extracted | change |
|---|---|---|---|
| tt | 1.1024 | 1.1630 | +5.5% |
| slow_cold | 1.0952 | 1.1487 | +4.9% |
| fast_hot | 1.1076 | 1.1763 | +6.2% |

Against 1.0954, the tt figure on the schematic from which the summer's weights were derived, the lag has moved by 4.9 to 7.4%, still within 10%, so the coefficients were not rederived. The budget (`python3 -m budget --corner tt`) now derives a1 = 2.464 and k0 = 1.361 for this lag, against the 2.38 and 1.28 that the summer is sized to. The sndr row is judged on the model with the summer's measured weights and lag, so it holds the difference.
