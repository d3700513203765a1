farloop, power-down for 32 cycles then released, +0.25 fs dc input
.include cells/top/farloop.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/modulator.sp
.param period = {1/256meg}

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

* pd falls a quarter cycle after rising edge 32, 100 ps edge
vpd pd 0 pwl(0 {vdd} {32.25*period} {vdd} {32.25*period + 100p} 0)
vrst rst 0 0

* the sr latch has had no decision since time zero, so its operating point is given one
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

* +0.25 fs is 0.2 V differential
vinp vinp_s vcm dc 0.1
rinp vinp_s vinp 100
vinn vinn_s vcm dc -0.1
rinn vinn_s vinn 100

* 384 cycles after the release hold the 256 bits after a wake-up of up to 127 cycles (496 ns);
* a later wake-up leaves the mean without its bits, which fails its row
.control
save v(pd)
tran 50p 1626n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd) v(vrefp_s) v(vrefn_s) i(vdd) i(vrp) i(vrm) v(pd)
.endc
.end
