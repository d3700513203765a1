# Comparator repeats its previous decision

## Failure
With the SR NAND latch driven straight from the StrongARM outputs (outl and outr on the gates of the NAND pull-ups and of the upper stacked nfets), the quant bench at tt (schematic) held q high for the whole ±5 mV pattern, so the DAC never switched. Moving outl and outr to the lower nfet of each stack cured tt, but once the input pair was widened to 5 um and the bench was given the summer's compensation capacitance, fast_hot again held q high for the whole pattern. A NAND whose output has to change couples its output edge back through the pull-up's gate-drain capacitance onto the StrongARM node that is falling, while the other NAND does not move. The load on each output node therefore depends on the stored bit and acts as a hysteresis larger than the 5 mV input. At fast_hot the input pair discharges xl and xr within about 100 ps, so little input-dependent imbalance builds up before regeneration and that hysteresis decides.

## Fix
Each StrongARM output drives a small inverter (0.5/1 um) and a second inverter (1/2 um) before the NAND latch. Both first inverters are in the same state at every decision, so the regenerating nodes see equal loads whatever bit is stored. With the buffers, the quant bench gives errors = 0 at tt, slow_cold and fast_hot on the ±5 mV pattern, and a copy of the bench with the pattern scaled to ±1 mV does the same at all three corners. The buffers add about 80 ps, and tdec at slow_cold is 0.455 ns.
