# DAC edges late after decisions near a threshold

## Failure
After the retimer's repair for the split DAC (note "DAC halves split by a decision still moving at the falling edge"), only the master on q decided, and at slow_cold a decision that ended in the last nanosecond before the falling edge moved the DAC late by up to a nanosecond. A late edge withholds part of that cycle's DAC charge, an error the loop does not shape. quant_late, extended to sweep decision 3 from 10 nV to 2 mV past each threshold (three steps a decade) and to read the charge that the DAC gives over the cycle from clkq's fall against a decision 2 mV past, showed it with every cell extracted. The DAC's zero crossing after clkq's fall came this much later than the 2 mV decision's (ps; the steps' crossings were read from the same runs with a per-step print added while working):

| past the threshold | 0.01 uV | 0.1 uV | 1 uV | 10 uV | 21.5 uV | 46.4 uV | 100 uV | 215 uV | 464 uV |
|---|---|---|---|---|---|---|---|---|---|
| to +, before | 1033 | 821 | 594 | 355 | 285 | 215 | 128 | 54 | 15 |
| to -, before | 645 | 449 | 290 | 124 | 36 | 2 | 0 | 0 | 0 |

The squared charge shortfall integrated over the comparator's input past the threshold was 1.17 uV (in full-scale cycles squared times volts) going to + and 0.099 uV going to -, and the largest shortfall 0.48 of a full-scale cycle. Weighted by the transistor loop's reversing decisions near the trip point at slow_cold (mod_tone with every cell extracted: 8.11 a volt a cycle going to +, 7.13 going to -), the late edges alone allowed 58.95 dB of SNDR at -6 dBFS in 2 MHz, and 57.9 dB together with the model's 64.50 dB (benches/late_edges.py on that sweep): under the 62 dB row late_edges, which was written with the sweep.

## Cause
qm1, the master's node on q, drove the 12 um of gate of the master inverter on q as well as the complement stage, about 25 fF with its wiring, through the master's minimum transmission gate. Above about 0.9 V only the gate's 0.42 um pfet charges it at slow_cold, so qm1 followed a q that had settled at 1.57 V at only about 1.2 V/ns and stood at 0.88 V at the falling edge (a run 1 uV past the rising threshold); the lvt keeper then regenerated that heavy node slowly, and qm2, qmb, bm2 and the slave nodes moved through mid-supply over the next 0.6 ns.

## Attempts
Each on the extracted netlist of the drawn retimer at slow_cold with the rest of quant_late's cells extracted, the retimer's devices rewired by hand in that netlist (attempts 1 to 3), then drawn (4).

1. The master inverter on q fed from a new buffer of qmb (0.75/2.25 um) and qmb's inverter doubled to 0.84/2.52 um, so qm1's only gate load is that inverter: the shortfall going to + fell to 0.016 uV, the latest crossing 200 ps after the 2 mV decision's.
2. As 1 with the keeper's gates on qmb instead of qm2: 0.145 uV going to +, worse, because the keeper's 0.35 um long gates load qmb.
3. As 1 with the lower row's complement stage, which drove nothing, made the buffer (it takes qmb and gives qmc), so the layout needs no new stage: 200 ps at 10 nV, as 1.
4. Attempt 3 drawn: both complement stages 0.7/2.1 um, because at 0.84 um the n diffusion came within 0.09 um of the master's npc (licon.4).

## Fix
Attempt 4. qm1 drives the upper row's complement stage alone; the lower row's complement stage is qm1's buffer and drives the master inverter on q, linked by met3 across the rows beside the existing link from qmb to the master inverter on qb. The stage positions, the ports and the area are unchanged. quant_late with every cell extracted at slow_cold, after:

| past the threshold | 0.01 uV | 0.1 uV | 1 uV | 10 uV | 21.5 uV | 46.4 uV | 100 uV | 215 uV | 464 uV |
|---|---|---|---|---|---|---|---|---|---|
| to +, after | 242 | 228 | 138 | 38 | 2 | -1 | 0 | 0 | 0 |
| to -, after | 617 | 259 | 126 | 20 | 0 | -1 | 0 | 0 | 0 |

The squared shortfall is 0.0255 uV going to + and 0.0153 uV going to -, the largest shortfall 0.23 of a full-scale cycle, the late edges alone allow 74.0 dB and 64.04 dB together with the model's 64.50 dB (row late_edges), no input splits the DAC, and the latest DAC crossing after clkq's fall among the bisection's inputs is 1.04 ns (1.43 before). Within 0.1 uV of the threshold going to - the comparator itself decides within a few hundred ps of the falling edge, which no retimer can move earlier. quant at slow_cold: dac_skew 6.8 ps (8.5 before), tcq 0.269 ns (as before).

## Transistor record at slow_cold
A shortened copy of mod_long (256 + 2048 cycles, -6 dBFS at 625 kHz, bin 5, no noise or jitter, reltol 1e-3 on KLU, every cell extracted, decks edited by hand from `signoff sim long/farloop_long.toml mod_long --corner slow_cold`) gave 61.21 dB of SNDR in 2 MHz with the retimer before this fix (commit 94c9dd6's cells) and 68.20 dB after it (commit 1d0c778's cells), both run side by side with the CI run on 1d0c778. The full 8192-cycle record was not run before or after: at this machine's speed it takes about three hours a corner.
