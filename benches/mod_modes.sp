farloop through power-down, wake-up and reset in one run, +0.25 fs dc input, for the datasheet's timing picture
.include cells/top/farloop.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/modulator.sp
.param period = {1/256meg}

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

* pd until a quarter cycle after edge 32, rst from edge 224 to edge 232
vpd pd 0 pwl(0 {vdd} {32.25*period} {vdd} {32.25*period + 100p} 0)
vrst rst 0 pwl(0 0 {224*period} 0 {224*period + 100p} {vdd} {232*period - 100p} {vdd} {232*period} 0)

* the sr latch has had no decision since time zero, so its operating point is given one
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

* +0.25 fs is 0.2 V differential
vinp vinp_s vcm dc 0.1
rinp vinp_s vinp 100
vinn vinn_s vcm dc -0.1
rinn vinn_s vinn 100

.control
save v(pd) v(rst)
tran 50p 1160n
meas tran pd_supply avg i(vdd) from=31.25n to=125n
meas tran active_supply avg i(vdd) from=500n to=875n
let pd_ua = -1e6*pd_supply
let active_ua = -1e6*active_supply
echo "pd_supply_ua = $&pd_ua"
echo "active_supply_ua = $&active_ua"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd) v(vrefp_s) v(vrefn_s) i(vdd) i(vrp) i(vrm) v(xdut.vgp) v(xdut.vgn) v(xdut.xint2.vg2p) v(xdut.xint2.vg2n) v(xdut.sump) v(xdut.sumn) v(pd) v(rst)
.endc
.end
