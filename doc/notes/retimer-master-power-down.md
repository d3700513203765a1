# Retimer masters left to their power-up state in power-down

## Failure
With pd high from power-up, the clock stops before it first reaches the retimer, so each master latch keeps the level it powered up in. mod_pd starts from its operating point, which finds qm1 = bm1 = 0. Both master inverters then drive high, and the slave gates, which are transparent while clk is low, force qs1 and bs1 to the same level against the cross-coupled slave inverters. The modulator drew 300 uA in power-down at tt and 436 uA at fast_hot. The retimer alone, on its schematic with both masters started low, drew 303 uA at tt.

## Fix
A forcing device on each master sets the two to opposite states while pd is high: an nfet from qm1 to vss gated by pd, and a pfet from bm1 to vdd gated by bpdb. Each master also carries an off copy of the other's device, so both see the same junctions.

The minimum nfet beats the master's clocked keeper, whose two series pfets are weak. A minimum pfet did not win against the keeper's two series nfets. bm1 stayed at 0.45 V and the retimer drew 366 uA at tt. The retimer alone was started with each master opposite to its forced state and held in power-down at several widths:

| pfet width | tt | slow_cold | sf, 1.62 V, -40 C |
|---|---|---|---|
| 0.42 um | stuck | | stuck |
| 0.5 um | flips | stuck (bm1 at 0.34 V, 226 uA) | |
| 0.64 um | | flips | stuck |
| 0.74 um | | | flips |
| 1 um | flips | flips | flips |

The pfet and its dummy are 1 um.

The forcing stage needs 1.13 um of row beside the master. The cell's outline, and every port from the master on, must stay where they were, because the floorplan's wire loads are copied into the top cell. The first stage therefore starts 0.32 um from the cell's edge, and the stages before the master stand 0.27 um apart, which is the diffusion spacing. The clock tracks grow with the moved stages, and the route of bpdb passes over them, so clk and clkn each carry about 0.7 fF more wiring and qm1 and bm1 about 0.95 fF each.

Results with the retimer extracted, before and after:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| quant errors | 0 / 0 | 0 / 0 | 0 / 0 |
| tcq_ns | 0.182 / 0.182 | 0.272 / 0.273 | 0.140 / 0.140 |
| loop_delay_ns | 2.145 / 2.146 | 2.249 / 2.250 | 2.100 / 2.101 |
| dac_skew_ps | 1.3 / 0.9 | 7.3 / 8.3 | 8.2 / 8.1 |
| mod_pd vdd_ua | 300 / 0.05 | not run | 436 / 7.66 |

In power-down the quantizer alone (quant_modes, which enters power-down from normal operation) draws 0.022 uA at tt, 0.002 uA at slow_cold and 1.94 uA at fast_hot. At fast_hot the retimer alone leaks 1.59 uA, and the OTAs leave about 6 uA of mod_pd's 7.66 uA.
