first integrator driven by a given bitstream and a -6 dbfs tone, for comparison with the model
.include cells/top/integrator1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/trim.sp
.param period = {1/256meg}
.param frequency = 555.555555e3

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1
ecm vcm 0 vdd 0 0.5

* references as in the modulator
erp vrefp_e 0 vdd 0 {0.5 + 0.4/vdd}
rrp vrefp_e vrefp 20
erm vrefn_e 0 vdd 0 {0.5 - 0.4/vdd}
rrm vrefn_e vrefn 20

* clock, 50 ohm and 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50

* the latch outputs follow the given bits, written below by the replay command as vq and vqb
rq q_s q 100
rqb qb_s qb 100

* retimer and dac as in the modulator, crossed so that a high bit pulls y1 down
xret clk q qb dpp dpn d dnp clkq dout 0 0 vdd 0 retimer
xload dout 0 0 vdd vdd doutb sky130_fd_sc_hd__inv_1
xdac dpp dpn d dnp vrefp vrefn dacp dacn vdd 0 dac
cw_clkq clkq 0 0.9f
cw_dacp dacp 0 11.9f
cw_dacn dacn 0 11.9f

* -6 dbfs tone from time zero, through 100 ohm
vinp vinp_s vcm dc 0 sin(0 0.2 {frequency})
rinp vinp_s vinp 100
vinn vinn_s vcm dc 0 sin(0 -0.2 {frequency})
rinn vinn_s vinn 100

xint1 vinp vinn dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 0 0 vdd 0 integrator1

* r_2 into ota2's virtual ground at the common mode, and the summer with its dac attenuator, which
* loads the dac switches as in the modulator; y2 is held at the common mode
xr2 y1p y1n vcm vcm 0 resistor2
xsum y1p y1n vcm vcm dacp dacn sump sumn 0 summer

.control
tran 244.140625p 9u 0 50p
linearize v(y1p) v(y1n) v(vgp) v(vgn) v(dacp) v(dacn) v(d)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(y1p) v(y1n) v(vgp) v(vgn) v(dacp) v(dacn) v(d)
.endc
.end
