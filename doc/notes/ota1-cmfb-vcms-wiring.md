# OTA1 CMFB margin lost to the vcms and vctrl wiring

## Failure
With OTA1 extracted, ota1_cmfb gave a phase margin of 61.3, 64.9 and 64.7 degrees at tt, slow_cold and fast_hot, against 68.2, 65.1 and 71.7 degrees on the schematic (`signoff sim signoff/farloop.toml ota1_cmfb --corner tt,slow_cold,fast_hot`, with and without `--schematic`). The sense resistors' common end lay at the far end of their sixteen-bar group, so vcms ran from the sense gate down to a met3 track under the resistor array and about 30 µm along it, between the vdd and vref tracks. Its 16.8 fF of wiring held 11.7 fF to vss, vdd, vref and the inner CMFB nodes, which divides the sense capacitors' feedforward. The 4.6 fF to outp and outn lies mostly under the met4 straps of the sense capacitors and adds to them. The vctrl track to rz, at the far right of the array, added about 25 µm of met3 beside the vdd track.

## Fix
The resistor array is reordered to rz, then the sense resistors, then the divider, with rz and the sense resistors' vcms ends nearest the CMFB. The outputs take the far ends of the sense resistors. vcms is one met2 line at the sense gate's height from the gate to the resistor heads, and vctrl continues along the CMFB's met2 bus to rz. The vcms and vctrl tracks are gone, and the outn track is placed 0.7 µm from the outp track, because their coupling loads the differential output twice.

| net | wiring before (fF) | wiring after (fF) |
|---|---|---|
| vcms | 16.8 | 11.6 |
| vctrl | 30.3 | 25.5 |
| outp | 31.95 | 34.36 |
| outn | 31.77 | 34.99 |

Of vcms's 11.6 fF, 4.7 fF is still to outp and outn, and about 2 fF is the sense capacitors' own bottom plate over the substrate (an estimate from Magic's area and perimeter values for met3). The same runs then give the following.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| CMFB phase margin, schematic (deg) | 68.2 | 65.1 | 71.7 |
| CMFB phase margin, extracted before (deg) | 61.3 | 64.9 | 64.7 |
| CMFB phase margin, extracted after (deg) | 63.5 | 67.0 | 67.1 |
| ota1_ac gain, extracted before and after (dB) | 30.95 and 30.95 | 30.78 and 30.78 | 29.00 and 29.00 |
| ota1_ac unity-gain frequency, extracted before and after (MHz) | 647 and 642 | 385 and 383 | 643 and 639 |

The longer output tracks cost 0.7% of unity-gain frequency, and the gain does not move. DRC and LVS stay clean (`signoff run signoff/ota1.toml --only drc,lvs,pex`). OTA2, drawn by the same script, gets the same routing.
