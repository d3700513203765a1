# Bank span moved up on extraction

## Failure
Drawn with the schematic's sizes (units 3.375 and 2.055 µm, fixed pieces 11.24 and 6.41 µm wide), the extracted banks were larger than their schematics at every code. An AC sweep of all 16 codes at 10.186 MHz and tt, with top held at mid-supply as in the trim replica, gave these capacitances.

| bank | schematic, code 0 and 15 (fF) | extracted, code 0 and 15 (fF) |
|---|---|---|
| bank1 | 359.9, 732.6 | 382.3, 772.2 |
| bank2 | 138.0, 283.9 | 150.1, 302.1 |

Most of the difference is the coupling between each met4 top plate and the met3 bottom plate under it. Magic's extraction rules count met4 over capm as coupling to met3, about 0.07 fF/µm² and 0.06 fF/µm of plate edge as fitted from these banks, which gives 16 fF across bank1's fixed part and 1.6 fF on each bank1 unit. In the real stack capm lies between the two and is tied to met4, and the kit's MIM model already holds the plate capacitance, so this part is likely counted twice. The extraction is what every bench simulates, so the banks are sized on it.

The units and fixed pieces were then shrunk to put the extracted span back on 0.72 to 1.44 of nominal (units 3.305 and 2.015 µm, fixed pieces 10.725 and 5.975 µm). With these, `signoff sim signoff/farloop.toml trim --corner slow_cold` read rc1_held at -6.15% against -5.78% before the banks were drawn, with code 1 chosen in both. Bank1's code 1 had come out 1 fF below the schematic's, and the extracted wiring does not follow the MIM's cap corner, so at slow_cold the extracted bank sits 0.3% lower than a schematic one would.

## Fix
Bank1's fixed pieces are 10.765 µm wide, 1.2 fF more, which brings code 1 back to the schematic's value. The extracted banks then span these values with the trim replica's 15 fF and 8 fF added.

| bank | code 0 | code 15 | smallest and largest step |
|---|---|---|---|
| bank1 | 0.721 of 0.521 pF | 1.440 | 24.2 and 26.2 fF (25.0 nominal) |
| bank2 | 0.720 of 0.2035 pF | 1.440 | 9.1 and 10.7 fF (9.8 nominal) |

The trim bench on the extracted banks reads these figures.

| corner | codes | residual at 27 C (%) | rc1_held, rc2_held (%) |
|---|---|---|---|
| tt | 6, 6 | 0.99, 1.29 | 0.99, 1.29 |
| slow_cold | 1, 1 | 2.60, 1.65 | -5.85, -4.56 |
| fast_hot | 13, 13 | 0.55, 1.06 | 3.89, 2.24 |

The schematics alone now span about 0.68 to 1.37 of nominal. A `--schematic` trim therefore picks codes 2 at slow_cold and 15 at fast_hot, and still meets both rows (-4.51% and 4.43% for rc1_held).
