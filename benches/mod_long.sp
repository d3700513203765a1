farloop, -6 dbfs 531.25 khz tone, 64 + 8192 cycles after trim
.include cells/top/farloop.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/modulator.sp
.param period = {1/256meg}
.param input_offset = 0

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

* powered up, out of reset
vpd pd 0 0
vrst rst 0 0

* -6 dbfs is 0.4 v differential peak; 17 cycles in the 8192-cycle record
* input_offset moves the record to another bit pattern, to sample the spread of its harmonic readings
vinp vinp_s vcm dc {input_offset/2} sin({input_offset/2} 0.2 531.25k)
rinp vinp_s vinp 100
vinn vinn_s vcm dc {-input_offset/2} sin({-input_offset/2} -0.2 531.25k)
rinn vinn_s vinn 100

* the record is kept on a period/16 grid; the full waves would be about 250 mb
.control
tran 244.140625p 32.25u 0 50p
linearize v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.sump) v(xdut.sumn) v(xdut.clkq)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.sump) v(xdut.sumn) v(xdut.clkq)
.endc
.end
