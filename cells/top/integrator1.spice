.subckt integrator1 vinp vinn dacp dacn vgp vgn y1p y1n b0 b1 b2 b3 pd rst vdd vss

* r_in and r_dac in one array
xres vinp vinn dacp dacn vgp vgn vss resistor1

* integrating capacitors, r_in*c1 = t/g1 = 15.6 ns
xc1p vgp y1n b0 b1 b2 b3 rst vdd vss bank1
xc1n vgn y1p b0 b1 b2 b3 rst vdd vss bank1

xota vgp vgn y1p y1n pd vdd vss ota1

* wire loads between the blocks, each route's length in the floorplan (layout/floorplan.py) at 0.1 fF/um; ota1's own wiring is in its extraction
cw_vgp vgp vss 5.9f
cw_vgn vgn vss 8.3f
cw_y1p y1p vss 15.4f
cw_y1n y1n vss 14.0f
.ends integrator1
