# Direct path too slow through a 700 kOhm resistor

## Failure
With the direct (excess-loop-delay) branch built as a single 700 kOhm res_high_po string straight from the DAC levels, in four sections with 5.7 fF across it, summer_lag at tt (schematic) gave the direct path a response at fs/2 of 0.68 of its DC weight with +17.5 degrees of phase, against 0.86 for the first-integrator path. The branch body is about 700 um long at minimum width, so its distributed capacitance to the substrate swamps the small compensation capacitor, and the branch no longer shares the lag of the other two. The coefficient derivation assumes one lag common to all branches, so k0 would act too weak at the sampling instant.

## Fix
The DAC swing is first divided by 7 per side in a 30 + 10 + 30 kOhm attenuator across dacp and dacn (11 uA from the references), and the branch resistor from the attenuator tap is about 100 kOhm, close to R_s1. Its compensation capacitor (about 40 fF) was sized on summer_lag so that the direct path's ratio at fs/2 matches the first integrator's. summer_lag then reads 0.921 against 0.917 at tt (direct_to_y1_hf = 1.004, with the first coefficients; 0.995 after the resize to the budget's coefficients), and the row summer_direct_path holds that ratio between 0.9 and 1.1 at every corner.
