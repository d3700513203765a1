# Kickback slows the comparator behind a purely resistive source

## Failure
With each comparator input fed through a plain 25 kOhm res_high_po, the quant bench at slow_cold (schematic, input pair 3 um) gave tdec = 0.92 ns against the 0.6 ns allowed. When clk rises, the tail node drops by about 0.3 V and pulls both inputs down through the input pair's gate-source capacitance. Behind 25 kOhm the common mode of the inputs fell from 0.81 V to about 0.72 V and recovered only over a few nanoseconds. That left the lvt input pair with about 0.2 V of overdrive at −40 C, and the discharge and regeneration were slow. A wider input pair hardly helped, because the kick grows with its capacitance (0.83 ns with 6 um in a comparator-only run at slow_cold).

## Fix
The summer is a compensated divider, and its branch capacitors (about 125 fF per side in cells/summer.spice) hold the sum nodes at low impedance during the kick. The quant bench models the summer's output as 25 kOhm in parallel with 160 fF (τ = 4 ns) on each side. The input pair was then widened to 5 um. The bench at slow_cold gives tdec = 0.455 ns and a differential kickback of 1.24 mV. With only 60 fF across each 25 kOhm, tdec at slow_cold is still 0.47 ns, and without the capacitors it is 0.81 ns with 29 mV of differential kickback. The comparator relies on the summer keeping its compensation capacitors.
