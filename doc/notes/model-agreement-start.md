# Model against transistors: the window starts inside a recovery

## Failure
The first agree runs missed the 10% agreement row at two corners. Over the mod_dc window (cycles 32 to 288, +0.25 FS), the first integrator's differential RMS swing was 107.7 mV on transistors against 93.7 mV in the model at tt (13.0%), 127.8 against 111.9 mV at slow_cold (12.4%) and 80.3 against 75.7 mV at fast_hot (5.7%). The model started from zero states.

## Cause
mod_dc starts from the operating point with the clock stopped, where the static DAC current drives both integrators to the rails (y2 at 1.79 V differential at tt). The transistors ring out of it until about cycle 45, so the first 13 cycles of the window carry swings of up to 0.5 V on y1 and 0.4 V on y2. Over cycles 100 to 288 alone, transistors and the model agree within 3% at every corner. Two ways of letting the model start like the transistors did not close the gap. Starting it from the transistors' y1 and y2 at time zero gave 15.4, 17.3 and 0.3%. Starting it from its own operating point (virtual grounds at the average of their inputs, outputs where the OTA feeds only its loads) put y2 at 4.9 V, because the OTA curve is measured with the CMFB in control and does not hold the clipped common mode that the real integrator sits at.

## Fix
The agree bench lets the model take up the transistors' run at cycle 32. It reads the differential voltages of both virtual grounds, both integrator outputs and the sum node at that edge, and the bit that the DAC then holds, from the same mod_dc waves (mod_dc now writes those nodes too), and runs the model over the 256 cycles from there. Both then count the same tail of the recovery. The agree runs at tt, slow_cold and fast_hot then gave 5.2, 1.9 and 3.7% (`signoff sim signoff/farloop.toml agree --corner tt,slow_cold,fast_hot`). The recovery from the rail-clipped start itself is left to the transistors, and is covered by dc_mean and mod_start.
