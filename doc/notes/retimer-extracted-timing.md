# Retimer too slow once its wiring was extracted

## Failure
The first drawing of the retimer kept the schematic's sizes and routed its flip-flops through a channel of four met2 track levels between the n and p rows. It passed DRC and LVS, but its extraction added 14.3 fF of wiring to clk, 11.9 fF to clkn, 7.9 fF to each slave node and 6.0 fF to d and db, against none in the schematic. On the quant bench, with the retimer extracted and the comparator on its schematic, tcq rose from 0.189 to 0.288 ns at tt and dac_skew_ps from 1.1 to 10.9. At slow_cold all 22 transitions failed, because the DAC crossed about 0.6 ns after clkin's falling edge and missed the bench's 0.5 ns check.

The delay was all wiring. The slave gate's nfet opens on clkn, which arrived about 50 ps later than in the schematic, so the falling slave node lagged the rising one and set the skew. Removing the wiring capacitors from the extracted netlist brought the clkin-to-DAC delay at slow_cold back to within 16 ps of the schematic's (ngspice on the bench's deck). Taken net by net, the wiring of the slave nodes cost as much as that of all three clock nets together.

## Fix
The layout was mended first. The channel now holds two track levels, for the nets that have a gate contact there. q, dout and d run over the diffusions instead, and the strips across the channel are 0.16 um wide. These changes gained only about 20 ps of the 160 ps missing at slow_cold, because most of the remaining load is in the clock tracks that every clocked gate needs and in the gates' own poly.

The sizes then follow the extracted loads, with the reasons beside the devices.

| devices | schematic before | now |
|---|---|---|
| first clock inverter (n/p) | 1/2 um | 3/6 um |
| clock driver (n/p) | 3/6 um | 9/18 um |
| clkn inverter (n/p) | 1/2 um | 4/8 um |
| master inverter (n/p) | 1.5/4.5 um | 3/9 um |
| slave gate (n/p) | 1/3 um | 3/6 um |

The master inverter drives the slave node through the slave gate, so it sets the slave node's edge. The slave gate's nfet is now half the pfet rather than a third, so the falling slave node, which waits for clkn, keeps pace with the rising one. The DAC drivers keep their 2 and 7.5 um, and the skew stays within the DAC's own balance.

Results of the quant bench (`signoff sim` on a copy of signoff/quantizer.toml in which the comparator has `layout = ""`), schematic (`--schematic`, all cells) against the extracted retimer:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| errors | 0 / 0 | 0 / 0 | 0 / 0 |
| tcq_max_ns | 0.136 / 0.182 | 0.190 / 0.262 | 0.109 / 0.144 |
| dac_skew_ps | 1.1 / 0.6 | 0.9 / 3.65 | 1.2 / 2.92 |
| loop_delay_ns | 2.100 / 2.147 | 2.165 / 2.242 | 2.070 / 2.106 |
| tdec_ns | 0.273 / 0.295 | 0.463 / 0.496 | 0.214 / 0.231 |
| current_ua | 94.7 / 124.3 | 78.4 / 105.1 | 120.7 / 154.1 |

At slow_cold the DAC crosses about 400 ps after clkin's falling edge and reaches 90% of its swing 50 ps before the bench's check (ngspice on the bench's deck, one transition). The retimer draws about 61 uA more than the first schematic did at tt (0.11 mW), mostly to drive the clock wiring.
