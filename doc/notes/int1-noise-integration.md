# First-integrator noise integrated on too coarse a grid

## Failure
The loop model shapes its input noise to the int1_noise spectrum and checks that the spectrum integrates, from 10 kHz to 2 MHz, to the figure the bench prints. At tt the spectrum gave 64.24 uVrms against 66.65 uVrms printed, a 3.6% gap, and the check (2%) failed.

## Cause
ngspice's inoise_total takes each frequency step at the gain of its upper end. The sweep had 20 points a decade, and on an integrator, whose noise gain falls with frequency over the band, that reads high. On a test circuit the total fell toward the spectrum's own integral as the grid grew finer (6.37, 6.05 and 6.03 uV at 20, 200 and 2000 points a decade).

## Fix
int1_noise now sweeps 200 points a decade, and its total agrees with the spectrum within 0.3%. The row's figure falls by about 3.5% at every corner: 64.4, 59.5 and 66.7 uVrms at tt, slow_cold and fast_hot, against 66.7, 61.5 and 68.8 before (model bench block runs, OTA1 extracted). The row is 120 uVrms.
