farloop start-up, 1 us supply ramp, clock from the end of the ramp, trim at full supply
.include cells/top/farloop.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/modulator.sp
.param period = {1/256meg}

vdd vdd_s 0 dc {vdd} pwl(0 0 1u {vdd})
rvdd vdd_s vdd 0.1

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 1u 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

* powered up, out of reset
vpd pd 0 0
vrst rst 0 0

* +0.25 fs is 0.2 V differential
vinp vinp_s vcm dc 0.1
rinp vinp_s vinp 100
vinn vinn_s vcm dc -0.1
rinn vinn_s vinn 100

.control
* steps up to 1 ns, so the supply ramp, with the clock still, takes 1000 steps and not 20000
tran 50p 2.2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd) v(vrefp_s) v(vrefn_s) i(vdd) i(vrp) i(vrm)
.endc
.end
