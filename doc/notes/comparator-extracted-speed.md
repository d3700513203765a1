# Comparator too slow once extracted

## Failure
The first complete drawing of the comparator (layout/comparator.py) passed DRC and LVS, but the quant bench on its extraction gave tdec = 0.916 ns at slow_cold against the 0.6 ns allowed, where the schematic of the time gave 0.455 ns. That drawing split each input device into four 1.25 µm fingers, split the cross-coupled devices into two fingers each, and placed both output buffers above the supply rail, so outl and outr ran several micrometres up to the first buffer and carried 5.3 fF of wiring each.

Two causes were separated on copies of the extracted netlist, simulated as schematics at slow_cold.

1. The finger width. The SKY130 models are binned by width, and a 1.25 µm lvt finger drives less current per micron than the 5 µm device that the schematic was sized with. The extraction with every wiring capacitor removed still gave 0.542 ns, and with the input pair put back as single 5 µm devices it gave 0.788 ns with its wiring.
2. The wiring, mostly on the regenerating nodes and the buffer chain. From that 0.788 ns, removing the wiring capacitance of outl and outr alone gave 0.584 ns, and of the latch nodes (q, qb and the stack nodes under them) alone 0.709 ns. About 0.04 ns is lost for every femtofarad on outl and outr.

## Fix
The cell was redrawn. The cross-coupled devices are single fingers, and each output lands on the other side's cross-coupled gates and on its own first buffer beside them, over two met2 tracks that swap at the axis (as the input tracks do), so outl and outr carry 3.6 fF each. The input pair stays in fingers, since a single 5 µm finger would make the cell taller still. A layout alone could not recover the margin, so the sizes were raised as follows, each with its reason beside the device in cells/comparator.spice.

| device | was | now |
|---|---|---|
| input pair xinp, xinn | 5 µm, one finger | 8 µm, two 4 µm fingers on one drain |
| tail xtail | 6 µm | 9 µm, eight fingers |
| first buffer pfets xbl1p, xbr1p | 1 µm | 2 µm |
| latch nfets xnq1, xnq2, xnb1, xnb2 | 1 µm | 1.5 µm |
| latch set pfets xpq1, xpb1 | 1.5 µm | 2.25 µm |

The quant bench (`signoff sim` on a copy of signoff/quantizer.toml with the retimer on its schematic) then gives these figures, with errors = 0 throughout.

| corner | tdec extracted (ns) | tdec schematic (ns) | current extracted (µA) | current schematic (µA) |
|---|---|---|---|---|
| tt | 0.336 | 0.229 | 80.8 | 69.9 |
| slow_cold | 0.572 | 0.368 | 66.2 | 57.2 |
| fast_hot | 0.256 | 0.176 | 102.7 | 88.2 |

The schematic of the previous sizes drew 63.2 µA at tt. The extraction adds about 11 µA more, most of it the charging of the clock and output wiring at 256 MHz.

## Offset of the drawn cell
The comparator_offset bench at tt (same copy of the configuration) gives an offset of −1.13 mV and a hysteresis of 0.26 mV on the extraction, against 0.0001 mV and −0.04 mV, one step of its fine ramp, on the schematic. The two halves are drawn as mirror images, but the met3 and met4 jogs of the two crossovers are not, and inn couples 0.16 fF to outr against 0.06 fF from inp to outl, which leaves outr 0.1 fF heavier than outl. The offset is sensitive to that difference. With the output crossover drawn the other way round, outl became the heavier node by the same 0.1 fF and the offset moved to +3.09 mV, so about 2 mV follows from each 0.1 fF between the two outputs, and the other asymmetries account for about +1 mV. The drawn sense is the one that leaves the smaller offset.
