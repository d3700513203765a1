# DAC gain low by the switch drop

## Failure
mod_tone at tt (schematic) read the bitstream tone 0.37 dB above the input, and mod_dc read a mean of 0.258 for a 0.25 input. Each DAC switch (about 450 Ohm at tt) carries both the R_dac current (13 uA) and the summer attenuator's current (11 uA), so the DAC levels sag by about 11 mV per side, 2.8% of the reference, and the feedback is weaker than the input by that much. The row tone_typical allows 0.5 dB.

## Fix
R_dac is shortened by the switch's effective share, 820 Ohm, to 29.18 kOhm, so the resistor and the loaded switch together match R_in. The switch resistance moves by about 70 Ohm between corners, which leaves about 0.4% of gain error.
