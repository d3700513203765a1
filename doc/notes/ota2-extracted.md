# OTA2 margins on its extraction

## Failure
OTA2 was drawn by the OTA layout script at its own widths and passed DRC and LVS at the first attempt. Its extraction moved two margins. ota2_cmfb gave 82.9, 70.2 and 84.8 degrees at tt, slow_cold and fast_hot, against 89.3, 61.6 and 89.9 degrees on the schematic (`signoff sim signoff/farloop.toml ota2_cmfb --corner tt,slow_cold,fast_hot`, with and without `--schematic`). int2_loop's in-loop unity gain fell from 365, 206 and 451 MHz to 320, 177 and 395 MHz at the same corners, with its phase margin at 89.5, 92.7 and 89.8 degrees.

The CMFB loses at tt and fast_hot for the reason OTA1's does. Added one at a time to the schematic at tt (ota2_cmfb with a capacitor on the inner node), the 6 fF of vcms wiring to vss, vdd and the inner CMFB nodes costs 2.6 degrees, because OTA2's sense capacitors are only 18 fF, and 20 fF on vctrl costs 2.5 degrees. 25 fF more on each output costs 0.3 degrees. At slow_cold the same loads move the crossing from 63 to 50 MHz, where the phase is better, so the margin rises.

The second integrator's unity gain falls by 12 to 14%, more than the first integrator's 5%, because OTA2's 25 fF of wiring on each output and 19 to 20 fF on each input are larger against its half-width devices.

## Fix
None is needed for the rows. The worst CMFB margin is now 70.2 degrees at slow_cold against the 45 degree row, and the second-integrator loop margin stays near 90 degrees. OTA2 uses the short vcms and vctrl routes that were drawn for OTA1 (note "OTA1 CMFB margin lost to the vcms and vctrl wiring"). The loop model reads the lower unity gain from int2_loop, so the SNDR rows see it.

| net | wiring (fF) |
|---|---|
| whole cell | 251 |
| outp and outn | 24.9 and 25.4 |
| inp and inn | 19.2 and 20.2 |
| vcms | 9.4 |
| vctrl | 19.7 |
