# OTA power-down leaves the header off

## Failure
The first pd circuit pulled vctrl to vss and cut the supply of the CMFB's p sides and of the VDD/2 divider, with no device added in series with the matrix. The footer was then off but the header fully on, so each OTA's outputs rose to vdd. With an OTA alone nothing carries that level away, but in the loop filter y1 and y2 reach the input source through the summer's branches, the DAC's attenuator, R_dac and R_in, while the DAC switches are off. The ota_pd bench (schematic, tt) read 6.2 µA from OTA1's supply in pd, most of the modulator's 10 µA row.

The first supply switches were standard-Vt pfets at l=0.15. At fast_hot such a device leaks 57 nA per µm of width with its gate at vdd, and each OTA alone drew 1.1 µA in pd.

## Fix
The header's gate is now a net of its own (vhead). It follows vctrl through an lvt nfet pass gate (0.8 kΩ at slow_cold, 1.1 kΩ at fast_hot) while pd is low, and a small pfet holds it at vdd while pd is high, so header and footer are both off in pd. This needs one inverter of pd. The CMFB sits on its own well, on the switched supply vcmfb. Every pfet switch has l=0.25, which leaks about 4 pA per µm at fast_hot.

On the extracted cells, the OTA alone (inputs at mid-supply through 30 kΩ, its banks from output to input) draws at most 12 nA in pd at fast_hot. In the loop filter the pd current is 36 and 21 nA at tt for OTA1 and OTA2, and under 5 nA at slow_cold and at ff, 1.98 V, −40 °C. At fast_hot it is 4.0 and 1.7 µA. That current is the subthreshold leakage of the lvt headers (80 and 40 µm) with their gates at vdd, which the same path to the input source carries away. Only a series device or a smaller, higher-threshold header would cut it, and both cost headroom, so it is left to the modulator's pd row.

The header and footer contacts could not stay on the gap buses. A via for a new vhead bus between the p straps and the p row would land on a header source, so each header's gate strap is contacted beyond its row end, and the matrix's ring is 0.4 µm wider at each end. A single 0.25 µm gate strap cannot enclose a poly contact (Magic's licon.8), so that strap is 0.33 µm wide at its contact.

The OTA alone with its banks to a fixed mid-supply node instead of from output to input rings in the common mode at slow_cold, before and after this change. With the banks from output to input, C1 feeds the output common mode back to the inputs as it does in the integrator, so the bench uses that load.
