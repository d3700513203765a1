# Trim replica read the switch junctions as feedback capacitance

## Failure
The first trim replica drove R_in into the bank's top plate and read the pole of the resulting RC divider. At tt it picked code 3 for bank2, about 16% low, because the junction and overlap capacitance of the bank switches on the top plate (about 19 um of diffusion) was counted with the integrating capacitor. In the integrator that node is the virtual ground, so those junctions load the OTA input and do not set the integration constant.

## Fix
The replica now holds the top plate at vcm through a zero-volt source, drives the bottom plate and the resistor from the same AC source, and takes R*C from the ratio of the two currents (i_c/i_r = j*w*R*C). Only the capacitance across the bank is then counted. The estimated parallel parasitics (OTA Miller capacitance and wiring, 15 fF and 8 fF) are added to the replica explicitly, as they were taken out of the banks' fixed parts. The trim bench picks code 6 for both banks at tt with a residual under 0.7%.
