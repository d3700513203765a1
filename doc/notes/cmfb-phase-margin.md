# CMFB loop phase margin with a plain compensation capacitor

## Failure
The first CMFB had only a MIM capacitor (0.8 pF) from the control node to vss. It was tried in a first-integrator deck kept outside the repository at tt (R_in and R_dac to VDD/2, a MIM C1 of the code-6 value, R_2 and R_s1 on the outputs, matrix at n 6 µm and p 11 µm, schematic). Its loop gain had 45 dB at low frequency and crossed 0 dB at 8.5 MHz with −153° of phase, a margin of 27°.

The loop has two low-frequency poles. One is the CMFB output node with its capacitor. The other is at the OTA output. In common mode C1 still connects each output to its input, so the matrix sees C1 multiplied by its own gain, and this pole falls to a few hundred kHz. Above roughly 20 MHz, C1 makes each matrix half act as a diode and the phase recovers towards −110°, but the loop crossed before that.

## Fix
A 50 kΩ res_high_po is placed in series with the compensation capacitor, now 1.6 pF. Its zero near 2 MHz gives phase lead between the two poles and the recovery. OTA1's margin is 69° at tt, 65° at slow_cold and 72° at fast_hot, with crossings at 13, 39 and 12 MHz (ota1_cmfb, schematic). OTA2 uses the same network with 0.8 pF and reaches 90°, 60° and 91° (ota2_cmfb, schematic).

## Rejected change
Raising the CMFB inverters to 2 µm length (n 2 µm, p 4 µm wide) for better matching added 5 dB of loop gain and slowed the mirror node. The margin fell to 53° at tt and 41° at slow_cold (ota1_cmfb, schematic, matrix at n 7 µm and p 13 µm), so the 1 µm devices were kept. With them the output common mode spreads by 9 mV rms over 40 mismatch samples at slow_cold (ota1_mc, schematic).
