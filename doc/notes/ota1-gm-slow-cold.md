# OTA1 transconductance short at slow_cold

## Failure
OTA1's first sizing had matrix devices of n 6 µm and p 11 µm, scaled from the unit half's 0.21 mS at slow_cold. In the OTA, with the header and footer in place, ota1_ac at slow_cold (schematic, code 4) gave 1.08 mS per side against the 1.2 mS needed, and a unity-gain frequency of 314 MHz, only 5% above the 300 MHz row. The header and footer take about 20 and 70 mV of the 1.62 V supply there, which costs more gm than the unit half suggested.

## Fix
The n devices were widened to 7 µm. The p devices were then set to 15 µm rather than 13 µm, because the ratio that centres the trip point at tt rises with width (see the matrix-half note). ota1_ac at slow_cold now gives 1.38 mS per side, 387 MHz and 30.8 dB (schematic). At tt OTA1 draws 0.544 mA in total, with 0.474 mA through the matrices and 0.070 mA in the CMFB and divider.
