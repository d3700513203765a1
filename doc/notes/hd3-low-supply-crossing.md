# Third harmonic at ff, 1.62 V, 85 C against the model

## Failure
At the crossing ff, 1.62 V, 85 C (ff_hot_low_supply), 8192-cycle transistor records of the -6 dBFS, 531.25 kHz tone (`signoff sim long/farloop_long.toml mod_long model --corner ff_hot_low_supply`) read a third harmonic above the model's noise-free run over the same cycles. With OTA1 on its schematic a record made before this note (recorded in the plan's design review, Later findings) read -69.4 dBc against the model's -73.9 dBc. With OTA1 extracted it read -73.9 against -73.9 dBc. With OTA1, OTA2, both banks, both resistor arrays and the DAC extracted it read -71.6 against -76.6 dBc (SNDR 67.7 against 69.2 dB).

## Cause
The candidates were each checked by a run.

1. The resistors' voltage coefficient cannot act in any run here. The kit's ngspice model of res_high_po leaves its voltage-coefficient terms commented out, so its bars are linear in every simulation. In silicon they are not, and no run of this project bounds that.
2. The first integrator, with R_in, R_dac, the DAC switches at 1.62 V, both bank1 capacitors and the extracted OTA1 (its common-mode path and its dynamic behaviour included), was driven on transistors by the model's own bitstream and tone and compared with the model's first integrator driven by the same bits (`signoff sim long/farloop_long.toml replay --corner ff_hot_low_supply`, 2304 cycles at 555.6 kHz). The third harmonic of the difference between the two y1 records, referred to the input through the integrator, is -93.3 dBc. The virtual grounds differ by 1.7 uV at 3f. The first integrator is therefore modelled well below the size of the gap.
3. One 8192-cycle reading of the harmonic is not repeatable to better than several dB. The third-harmonic bins of such a record hold about -79 dBc of quantization noise, which adds to the harmonic with a phase set by the bit pattern. Over 40 model records that differ only by input offsets of 0 to 39 uV (`signoff sim long/farloop_long.toml spread --corner ff_hot_low_supply`), the same 8192 cycles read from -83.2 to -71.8 dBc, median -75.8 dBc, and SNDR from 66.0 to 70.9 dB. The three transistor readings above lie from -73.9 to -69.4 dBc, two of them above the greatest model reading, the model's 65536-cycle record with noise and jitter reads -77.6 dBc, and the hd3 stretch row (-70 dBc) holds on the model at every corner.

## Fix
No change to the model. The replay bounds everything up to y1 at -93 dBc. The spread of the reading accounts for most of the gap, but the transistor readings sit at or above its edge, so a difference of a few dB after the first integrator is not excluded. Stages after the first integrator (OTA2's integrator, the summer and the comparator's input) are divided by the first integrator's gain of about 6 at 3f and were not replayed. A transistor reading that can settle a difference of a few dB needs a record of 65536 cycles (about 9 CPU-hours), which was not run.
