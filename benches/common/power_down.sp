* farloop held in power-down from time zero for 96 cycles, with a -6 dbfs 1 mhz tone at the input;
* the deck that includes this sets clock_swing to 1 (clock running) or 0 (clock held low)
.include cells/top/farloop.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/modulator.sp
.param period = {1/256meg}

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {clock_swing*vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

vpd pd 0 {vdd}
vrst rst 0 0

* the sr latch has had no decision since time zero, so its operating point is given one
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

* -6 dbfs is 0.4 v differential peak
vinp vinp_s vcm dc 0 sin(0 0.2 1meg)
rinp vinp_s vinp 100
vinn vinn_s vcm dc 0 sin(0 -0.2 1meg)
rinn vinn_s vinn 100

.control
save v(pd) v(rst) v(xdut.clkq) v(xdut.q) v(xdut.dpp) v(xdut.dpn) v(xdut.dnn) v(xdut.dnp)
tran 50p 375n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd) v(vrefp_s) v(vrefn_s) i(vdd) i(vrp) i(vrm) v(pd) v(xdut.clkq) v(xdut.q) v(xdut.dpp) v(xdut.dpn) v(xdut.dnn) v(xdut.dnp)
.endc
