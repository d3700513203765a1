# DAC switches slow and unequal at slow_cold

## Failure
The first DAC used pfet_01v8 (5 um) and nfet_01v8 (2 um) switches with L = 0.15 um. In the quant bench at slow_cold (schematic), a rising DAC output took about 0.5 ns to settle while a falling one took about 0.1 ns, and the DAC was still short of 90% of its level 0.5 ns after the falling clock edge. At 30 uA, the regular pfet measured 4.4 kOhm on-resistance at slow_cold against 1.4 kOhm at tt, and the nfet measured 0.82 kOhm. The pfet's source sits at vrefp (1.21 V at 1.62 V supply), so its gate drive is small against the regular pfet's threshold at −40 C.

## Fix
Both switches are lvt: pfet_01v8_lvt w=14 l=0.35 and nfet_01v8_lvt w=2.5 l=0.15. The wells stay on vdd and vss, which gives both devices the same 0.41 to 0.59 V of body bias because the references are centred on VDD/2. At 30 uA their on-resistances are:

| corner | pfet (Ohm) | nfet (Ohm) |
|---|---|---|
| tt | 443 | 453 |
| slow_cold | 539 | 476 |
| fast_hot | 396 | 426 |

These come from an operating-point run of the two devices alone at each corner. The levels differ by at most 63 Ohm against 30 kOhm, which is an offset and not a nonlinearity for a single-bit DAC.
