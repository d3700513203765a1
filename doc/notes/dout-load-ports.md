# Output load inverter wired in the wrong port order

## Failure
The first modulator benches drew 13.1 mW at tt (mod_dc, schematic), against 1.6 mW expected from the block benches. The kit inverter that loads dout had been instantiated as (A Y VGND VNB VPB VPWR), but sky130_fd_sc_hd__inv_1 orders its ports A VGND VNB VPB VPWR Y. Its output was tied to vdd and its pfet body to ground, so the supply fed a forward-biased well junction.

## Fix
The load is instantiated in the kit's order (dout, ground, ground, vdd, vdd, doutb). Every bench that loads dout takes it from the same shared file.
