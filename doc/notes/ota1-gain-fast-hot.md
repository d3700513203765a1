# OTA1 gain under its 30 dB design target at fast_hot

## Failure
OTA1 meets the specification's 28 dB row at every corner. It misses the 30 dB design target at fast_hot, where ota1_ac gives 28.99 dB (schematic, code 13), against 30.94 dB at tt and 30.77 dB at slow_cold. At fast_hot the matrix's own gain at the trip point is only 38 (matrix-half runs), so its output resistance, not R_2, R_s1 and the sense resistors, sets the gain.

## Attempts
1. Header and footer reduced from 80 and 40 µm to 50 and 25 µm, to hold the current down at fast_hot. The current fell from 0.94 to 0.83 mA, but the gain stayed at 28.99 dB and slow_cold gm fell to 1.28 mS (ota1_ac, schematic).
2. Header and footer at 40 and 20 µm. The gain was 28.96 dB at fast_hot and gm 1.21 mS at slow_cold (ota1_ac, schematic).
3. Matrix length raised to 0.45 µm (n 7 µm, p 13 µm). The gain at fast_hot rose to 30.3 dB, but at slow_cold gm fell to 0.75 mS, the unity-gain frequency to 211 MHz (under the 300 MHz row) and the gain to 27.2 dB (ota1_ac, schematic).

## Status
The design stays at L = 0.35 µm with the 80 and 40 µm header and footer. Fast_hot keeps 1 dB of margin on the row, and mismatch is judged at slow_cold, where the gain is 30.7 to 30.9 dB over 40 samples. A longer matrix would need wider devices again to restore slow_cold gm, which would likely take the input capacitance above 0.9 pF.
