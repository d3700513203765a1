# DAC drivers late and skewed once split for power-down

## Failure
The first drawing of the gated retimer gave each DAC switch its own driver: a NAND with en (footer and pull-up) for each pfet switch and a NOR with off (header and pull-down) for each nfet switch, with the NOR's pfet 3 um in series with a 3 um header. The clock NAND had 1.5 um pfets. On the quant bench with every cell extracted, all 22 transitions failed at slow_cold and dac_skew_ps was 14.2 at tt. Two effects added up. The clock NAND's pull-ups and stack load ck1, so clkin's falling edge reached clk 164.5 ps later instead of 143.5 ps. The NOR's rising edge through two series pfets was slow, so the nfet switch, which turns on only when its gate is about 0.6 V above vrefn, closed late. The falling DAC output then lagged the rising one by 28 ps at slow_cold, and the DAC was not past 90% of its swing 0.5 ns after clkin fell.

## Fix
The clock NAND's pfets are 2 um (8 um in all), which brings clkin to clk back to 140 ps at slow_cold. The NOR's header is four 1.5 um fingers. Its pfets were first raised to two 2.5 um fingers, which turned the sign of the skew (the falling output 10 ps early at slow_cold), and then set to two 1.5 um fingers.

Results of the quant bench, extracted, before the split (shared d and db drivers) and after:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| errors | 0 / 0 | 0 / 0 | 0 / 0 |
| tcq_ns | 0.183 / 0.182 | 0.264 / 0.272 | 0.145 / 0.140 |
| loop_delay_ns | 2.149 / 2.145 | 2.243 / 2.249 | 2.107 / 2.100 |
| dac_skew_ps | 0.6 / 1.3 | 3.7 / 7.3 | 3.0 / 8.2 |

The skew changes sign between the corners. At slow_cold the falling output is 7 ps late and at fast_hot 8 ps early, because the NOR's series pfets and the NAND's series nfets do not track each other across process and temperature. The cross-coupled inverters that pulled d and db together are gone with the shared drivers.
