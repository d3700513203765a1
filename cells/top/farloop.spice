.include cells/top/integrator1.spice
.include cells/top/integrator2.spice

.subckt farloop vinp vinn vrefp vrefn clk b1_0 b1_1 b1_2 b1_3 b2_0 b2_1 b2_2 b2_3 pd rst dout vdd vss

* loop filter, with r_dac in the first integrator's resistor array
xint1 vinp vinn dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 pd rst vdd vss integrator1
xint2 y1p y1n y2p y2n b2_0 b2_1 b2_2 b2_3 pd rst vdd vss integrator2
xsum y1p y1n y2p y2n dacp dacn sump sumn vss summer

* quantizer, decides on the rising edge and moves the dac half a cycle later; pd stops its clock,
* and pd or rst holds every dac switch off
xcmp sump sumn clkq q qb vdd vss comparator
xret clk q qb dpp dpn dnn dnp clkq dout pd rst vdd vss retimer

* feedback switches, whose levels enter the first integrator crossed so that a high bit pulls y1 down
xdac dpp dpn dnn dnp vrefp vrefn dacp dacn vdd vss dac

* wire loads between the blocks, each route's length in the floorplan (layout/floorplan.py) at 0.1 fF/um; the dac's own 3 fF on each output is in its extraction
cw_sump sump vss 3.1f
cw_sumn sumn vss 4.7f
cw_dacp dacp vss 11.9f
cw_dacn dacn vss 11.9f
cw_q q vss 1.2f
cw_qb qb vss 2.0f
cw_clkq clkq vss 0.9f
cw_dpp dpp vss 4.8f
cw_dpn dpn vss 4.2f
cw_dnn dnn vss 3.5f
cw_dnp dnp vss 3.4f
.ends farloop
