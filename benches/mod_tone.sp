farloop, -6 dbfs 1 mhz tone, 64 + 512 cycles after trim
.include cells/top/farloop.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/modulator.sp
.param period = {1/256meg}

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

* powered up, out of reset
vpd pd 0 0
vrst rst 0 0

* -6 dbfs is 0.4 V differential peak
vinp vinp_s vcm dc 0 sin(0 0.2 1meg)
rinp vinp_s vinp 100
vinn vinn_s vcm dc 0 sin(0 -0.2 1meg)
rinn vinn_s vinn 100

.control
tran 50p 2.25u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.sump) v(xdut.sumn) v(xdut.clkq) v(vdd) v(vrefp_s) v(vrefn_s) i(vdd) i(vrp) i(vrm)
.endc
.end
