# DAC halves split by a decision still moving at the falling edge

## Failure
The retimer had a flip-flop on q and another on qb, each with its own master and its own slave keeper, and each slave node drove one half of the DAC. At slow_cold a comparator input just past a threshold makes the StrongARM resolve about 1.6 ns after clkq rises, so the SR latch is still flipping at the falling edge (q 1.26 V and qb 1.43 V 0.3 ns before it). The two masters then sampled two high levels and resolved to the same state, the slave nodes both sat at 1.49 V, dpp and dnp were both low, and dacp and dacn both sat on vrefp for the whole cycle while dout read a bit. The loop does not shape such a cycle; at the rate the running modulator meets near-threshold inputs at slow_cold, about 1.6 such cycles in 10^5, they alone limit SNDR to about 57 dB.

quant drives ±5 mV, which the comparator decides within 0.6 ns, so it never came near the falling edge. quant_late (the quantizer as farloop wires it, each threshold bisected to 10 nV after three decisions of the other sign, the DAC read half a cycle after the falling edge) showed the split with every cell extracted:

| corner | inputs that split | band above the rising threshold | band below the falling threshold |
|---|---|---|---|
| tt | 0 | 0 | 0 |
| slow_cold | 35 | 1.70 uV | 1.78 uV |
| fast_hot | 0 | 0 | 0 |

## Attempts
Each was drawn, matched by LVS and run on quant_late and quant at slow_cold with every cell extracted, unless stated.

1. The two masters made one latch: each master's clocked keeper gated by the other master's node, and the slave's own keepers removed so that the slave's cross-coupled pair alone held it. The band shrank to 0.15 and 0.16 uV (3 inputs). Sampled with both inputs high, the pair first pulls both nodes down together through its minimum keepers, then regenerates from about mid-supply with a time constant of about 0.4 ns, too slow to finish in half a cycle. On the schematic, with an earlier start of the same bench, no input split at slow_cold.
2. Wider keepers in that pair (1/2 um and 2/4 um, schematic) and a master inverter loop closed through transmission gates (schematic) did not speed it much, the last because the slave's old level, transparent from the falling edge, pulled the loop back toward the old bit.
3. One master decides: the master on q keeps its own loop, and the qb side's master inverter takes qm2, so bm2 is qm2's complement. The band fell to 6 nV (2 inputs), and dac_skew rose to 14.5 ps at slow_cold and 11.0 ps at fast_hot. The slave's charge disturbs qm2 at the falling edge, and the inverter on qm2 probably passed that to bm2: with that inverter fed apart from qm2 (attempt 4), fast_hot came back to 6.6 ps.
4. As 3 with the master's keeper lvt, 1 um, 0.35 um long (on the schematic at slow_cold, 0.16 ns more to the DAC for each decade nearer the trip point that the master samples, against 0.4 to 0.6 ns with minimum standard devices), and a separate minimum inverter of qm1 for the qb side's master inverter. No input split at any corner, but dac_skew was 12.8 ps at slow_cold. Keepers of 0.42 and 0.7 um gave 9.1 and 10.4 ps but let one input split (18 and 6 nV bands).
5. As 4 with the slave's cross-coupled pair doubled: skew 2.1, 3.0 and 8.0 ps, but one input split at slow_cold (6 nV), probably because the stronger pair holds a slave node against a master that resolves late.

The skew of 4 came from the slave keepers' removal: 3 fF more on each slave node in the extracted netlist brought it back to about 8 ps at slow_cold, as in the first drawing, because the rising slave node, passed by the gate's pfet, sets when the DAC's pfet switch turns on.

## Fix
Attempt 4, with the dout driver and its dummy on bs1 widened from 0.84/1.68 to 1.4/2.8 um, whose gates give each slave node back the load that balanced the DAC's switches. Only the master on q decides; the qb side's slave follows it through the complement of qm1, so the two DAC halves are driven from one sampled node and its complement. The master on qb stays as qb's load. The lvt keeper is 1 um and 0.35 um long, on a stage of its own with its lvtn; the stages from the slave's cross-coupled pair on keep their places, so the ports and the core floorplan's wire loads are unchanged. The minimum nfet that forces the master low in power-down still wins against the lvt keeper at ss and sf, 1.62 V, -40 C, and at fs, 1.62 and 1.98 V, -40 and 85 C (the retimer of attempt 3 with this keeper on its schematic, alone, entering power-down with the master high).

quant_late and quant with every cell extracted, before and after:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| inputs that split | 0 / 0 | 35 / 0 | 0 / 0 |
| latest DAC crossing after clkq's fall, new bit (ns) | 0.21 / 0.20 | 0.83 / 1.43 | 0.16 / 0.16 |
| quant errors | 0 / 0 | 0 / 0 | 0 / 0 |
| dac_skew_ps | 0.9 / 1.1 | 8.3 / 8.5 | 8.1 / 8.15 |
| tcq_ns | 0.182 / 0.179 | 0.273 / 0.269 | 0.140 / 0.138 |

Before the fix a decision near the threshold moved the DAC within 0.83 ns or split it; after it, it moves the DAC at worst 1.43 ns after clkq's fall, half a cycle being 1.95 ns. mod_pd at fast_hot draws 8.13 uA in power-down (7.66 before), most of the rise the lvt keeper's leakage.
