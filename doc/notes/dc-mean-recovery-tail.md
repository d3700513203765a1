# DC mean moved by the recovery tail, not by the DAC gain

## Failure
Once resistor1, resistor2 and the DAC switches were drawn and extracted, mod_dc read a mean of 0.26562 (1.56% FS) at tt and slow_cold, against 0.25781 (0.78% FS) with R_in, R_2 and R_dac as single kit bars in the parents (`signoff sim signoff/farloop.toml mod_dc --corner tt`, then slow_cold). The window held two more high bits, and y1's differential RMS swing rose from 107 to 166 mV at tt. At fast_hot both read 0.78% FS.

## Cause
The run starts from the operating point with both integrators clipped. The extracted cells move the trajectory of the first cycles, while OTA1 is still clipped and its virtual grounds are off vcm (y1 differs by 8 mV at cycle 2). The loop then leaves the rail one cycle later and rings once more, up to cycle 47, and the window begins at cycle 32. At tt the mean from cycle 48 to 288 is 0.2417 in both runs, and at both corners every 32-cycle block from cycle 64 on reads the same in both runs. The same deck with the new cells on their schematics (`--schematic`) gives 0.25781 again. The DAC's static gain against R_in is 0.99837 on the extracted cells against 0.99823 before (the currents into a virtual ground held at vcm, with the summer attenuator on the switches). mod_tone read 0.003 dB against 0.138 dB, which is within the spread of the earlier run's own half-record estimates (0.269 and 0.004 dB).

## Fix
No change to the design. The row (3% FS) holds with 1.4% FS of margin. A settle of 48 or more cycles in the dc window would keep the recovery out of this figure, which start-up (mod_start) already covers.
