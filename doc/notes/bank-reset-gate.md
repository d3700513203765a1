# Bank reset gate too weak as an lvt transmission gate

## Failure
The reset gate across each bank was first sized as a transmission gate of an nfet_01v8_lvt and a pfet beside the bit switches, with a minimum inverter for the pfet's gate. With both terminals at mid-supply the gate was simulated alone (schematic, 5 mV across), and it was far weaker at slow_cold than the 1.5 kΩ that the reset row needs.

| device, l = 0.15 µm unless given | slow_cold (kΩ·µm) | tt (kΩ·µm) | fast_hot (kΩ·µm) | off capacitance per terminal (fF/µm) |
|---|---|---|---|---|
| nfet_01v8_lvt | 35.9 | 4.0 | 2.1 | 0.65 |
| pfet_01v8_lvt, l = 0.35 µm | 53.7 | 15.7 | 10.3 | 0.40 |
| pfet_01v8 | 8400 | 62 | 12.2 | 0.45 |

At slow_cold the nfet's source sits 0.81 V above the substrate, and the body effect leaves it barely above threshold with 1.62 V on its gate. The pfet fares worse. The bank's own bit 3 gate (3.36 and 6.72 µm) measures 5.7 kΩ there. An lvt gate of 1.5 kΩ would need about 24 µm of nfet, about 15 fF on each of top and bot against the 2 fF allowed.

## Fix
The gate is one native nfet_03v3_nvt of two 1.5 µm fingers, l = 0.7 µm, with top on the shared middle contact. Its threshold is near zero, so rst at the supply turns it on at every corner and it needs no pfet or inverter. At l = 0.5 µm the channel leaked 0.9 nA at fast_hot with bot 0.4 V below top. At 0.7 µm it leaks about 1 pA, which is the junctions' own leakage. The schematic gate alone gives 1.43, 1.57 and 1.63 kΩ at slow_cold, tt and fast_hot, with 1.2 fF on top and 1.6 fF on bot when off. The device is thick oxide, so it is drawn in its own hvi island with lvtn and the native marker (81/60), and its poly stays inside the hvi.

# Reset gate wiring on bot

## Failure
The gate was first drawn at the bottom of the switch row, under the left fixed piece, with bot carried up to the plate by a met3 strap across the whole row. `signoff extract signoff/ota1.toml bank1` and an AC comparison with the bank before the gate (top and bot driven together at 10 MHz, tt) gave 1.5 fF added to top and 3.3 fF added to bot, of which about 1.5 fF was the strap's coupling to vss, vdd and rst.

## Fix
The gate now stands left of the plate, at the plate's height. Bot enters the met3 plate's edge and top reaches the left fixed piece's met4 top plate, so neither needs a long wire. The extracted banks then give these figures against the banks without the gate.

| corner | on-resistance at mid-supply (kΩ) | added to top (fF) | added to bot (fF) | top-to-bot leakage, 0.4 V across (pA) |
|---|---|---|---|---|
| slow_cold | 1.45 | 1.70 | 2.68 | 1.6 |
| tt | 1.57 | 1.68 | 2.57 | 1.8 |
| fast_hot | 1.63 | 1.64 | 2.44 | 2.2 |

The figures are bank1's, and bank2's are within 0.01 fF of them. The leakage is the change in top's current, so it holds the gate's own junction leakage as well. Bot stays 0.44 to 0.68 fF over its 2 fF budget, about 1.6 fF of it in the device's own end junctions and overlap. Two fingers of 1.2 µm bring it to 2.05 to 2.26 fF but raise the on-resistance to 1.84 kΩ at slow_cold and 2.03 kΩ at fast_hot, where the reset bench would keep only about 2 mV of margin, so the 1.5 µm fingers are kept. The gate also adds about 0.4 fF across each bank, which the fixed pieces give back (10.75 and 5.95 µm wide, from 10.765 and 5.975), as in the note on the bank span. The trim search still picks codes 6, 1 and 13 at tt, slow_cold and fast_hot.
