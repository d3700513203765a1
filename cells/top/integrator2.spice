.subckt integrator2 y1p y1n y2p y2n b0 b1 b2 b3 pd rst vdd vss

* r_2
xres y1p y1n vg2p vg2n vss resistor2

* integrating capacitors, r_2*c2 = t*g1/g2 = 12.2 ns
xc2p vg2p y2n b0 b1 b2 b3 rst vdd vss bank2
xc2n vg2n y2p b0 b1 b2 b3 rst vdd vss bank2

xota vg2p vg2n y2p y2n pd vdd vss ota2

* wire loads between the blocks, each route's length in the floorplan (layout/floorplan.py) at 0.1 fF/um; the cells' own wiring is in their extractions
cw_vg2p vg2p vss 5.7f
cw_vg2n vg2n vss 7.8f
cw_y2p y2p vss 17.9f
cw_y2n y2n vss 11.8f
.ends integrator2
