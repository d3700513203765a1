quantizer modes: power-down, then reset, with the clock running and the input pattern driven

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/comparator.spice
.include cells/retimer.spice
.include cells/dac.spice
.include cells/resistor1.spice

* supplies and references, each reference through its own source so that its current can be read
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vref cm 0 {vdd/2}
vrp refp 0 {vdd/2+0.4}
vrn refn 0 {vdd/2-0.4}
rrp refp vrefp 10
rrn refn vrefn 10

* clock, 256 mhz from 50 ohm with 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p 1.90312n 3.90625n)
rclk clksrc clkin 50

* input, +-2.5 mv on each side, changed at every other falling edge so the bit keeps toggling
vinp srcp cm pulse(2.5m -2.5m 3.9281n 100p 100p 7.7125n 15.625n)
vinn cm srcn pulse(2.5m -2.5m 3.9281n 100p 100p 7.7125n 15.625n)

* pd from cycle 4 to cycle 86, then rst from cycle 87 to cycle 168; both change between clock edges
vpd pd 0 pwl(0 0 16.6n 0 16.7n {vdd} 338.9n {vdd} 339n 0)
vrst rst 0 pwl(0 0 342.7n 0 342.8n {vdd} 659.1n {vdd} 659.2n 0)

* summer output, about 25 kohm per side with its compensation capacitance (tau = 4 ns)
xsrp srcp inp vss sky130_fd_pr__res_high_po w=1 l=75.68
xsrn srcn inn vss sky130_fd_pr__res_high_po w=1 l=75.68
xcsp srcp inp sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
xcsn srcn inn sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* quantizer
xcomp inp inn clk q qb vdd vss comparator
xret clkin q qb dpp dpn dnn dnp clk dout pd rst vdd vss retimer
xdac dpp dpn dnn dnp vrefp vrefn dacp dacn vdd vss dac

* dac loads as in quant
xres cm cm dacp dacn outp outn vss resistor1
rvgp outp cm 10
rvgn outn cm 10
xatt dacp dacn vss sky130_fd_pr__res_high_po w=1 l=127.94

* output load
xload dout vss vss vddl vddl doutb sky130_fd_sc_hd__inv_1

.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
save v(clk) v(q) v(qb) v(dpp) v(dpn) v(dnn) v(dnp) v(dout) v(vdd) i(vsup) i(vrp) i(vrn)
tran 20p 662n

* each mode is judged over its last 64 cycles, 16 cycles after it starts
let period = 3.90625e-9
let pd_from = 16.7e-9 + 16*period
let pd_to = pd_from + 64*period
let rst_from = 342.8e-9 + 16*period
let rst_to = rst_from + 64*period

* currents in pd, drawn from the supply and from each reference
meas tran supply_pd avg i(vsup) from=$&pd_from to=$&pd_to
meas tran vrefp_pd avg i(vrp) from=$&pd_from to=$&pd_to
meas tran vrefn_pd avg i(vrn) from=$&pd_from to=$&pd_to
let pd_current_ua = -1e6*supply_pd
let vrefp_pd_ua = -1e6*vrefp_pd
let vrefn_pd_ua = -1e6*vrefn_pd
echo "pd_current_ua = $&pd_current_ua"
echo "vrefp_pd_ua = $&vrefp_pd_ua"
echo "vrefn_pd_ua = $&vrefn_pd_ua"

* swings in pd
meas tran dpp_high max v(dpp) from=$&pd_from to=$&pd_to
meas tran dpp_low min v(dpp) from=$&pd_from to=$&pd_to
let dpp_swing_pd_mv = 1e3*(dpp_high - dpp_low)
echo "dpp_swing_pd_mv = $&dpp_swing_pd_mv"
meas tran dpn_high max v(dpn) from=$&pd_from to=$&pd_to
meas tran dpn_low min v(dpn) from=$&pd_from to=$&pd_to
let dpn_swing_pd_mv = 1e3*(dpn_high - dpn_low)
echo "dpn_swing_pd_mv = $&dpn_swing_pd_mv"
meas tran dnn_high max v(dnn) from=$&pd_from to=$&pd_to
meas tran dnn_low min v(dnn) from=$&pd_from to=$&pd_to
let dnn_swing_pd_mv = 1e3*(dnn_high - dnn_low)
echo "dnn_swing_pd_mv = $&dnn_swing_pd_mv"
meas tran dnp_high max v(dnp) from=$&pd_from to=$&pd_to
meas tran dnp_low min v(dnp) from=$&pd_from to=$&pd_to
let dnp_swing_pd_mv = 1e3*(dnp_high - dnp_low)
echo "dnp_swing_pd_mv = $&dnp_swing_pd_mv"
meas tran clk_high max v(clk) from=$&pd_from to=$&pd_to
meas tran clk_low min v(clk) from=$&pd_from to=$&pd_to
let clk_swing_pd_mv = 1e3*(clk_high - clk_low)
echo "clk_swing_pd_mv = $&clk_swing_pd_mv"
meas tran q_high max v(q) from=$&pd_from to=$&pd_to
meas tran q_low min v(q) from=$&pd_from to=$&pd_to
let q_swing_pd_mv = 1e3*(q_high - q_low)
echo "q_swing_pd_mv = $&q_swing_pd_mv"
meas tran qb_high max v(qb) from=$&pd_from to=$&pd_to
meas tran qb_low min v(qb) from=$&pd_from to=$&pd_to
let qb_swing_pd_mv = 1e3*(qb_high - qb_low)
echo "qb_swing_pd_mv = $&qb_swing_pd_mv"
meas tran dout_high max v(dout) from=$&pd_from to=$&pd_to
meas tran dout_low min v(dout) from=$&pd_from to=$&pd_to
let dout_swing_pd_mv = 1e3*(dout_high - dout_low)
echo "dout_swing_pd_mv = $&dout_swing_pd_mv"

* in rst the clock runs on and the dac gates hold: pfet gates at their lowest, nfet gates at their highest
meas tran dpp_rst_v min v(dpp) from=$&rst_from to=$&rst_to
meas tran dnp_rst_v min v(dnp) from=$&rst_from to=$&rst_to
meas tran dpn_rst_v max v(dpn) from=$&rst_from to=$&rst_to
meas tran dnn_rst_v max v(dnn) from=$&rst_from to=$&rst_to
meas tran clk_rst_high max v(clk) from=$&rst_from to=$&rst_to
meas tran clk_rst_low min v(clk) from=$&rst_from to=$&rst_to
let clk_swing_rst_v = clk_rst_high - clk_rst_low
echo "dpp_rst_v = $&dpp_rst_v"
echo "dnp_rst_v = $&dnp_rst_v"
echo "dpn_rst_v = $&dpn_rst_v"
echo "dnn_rst_v = $&dnn_rst_v"
echo "clk_swing_rst_v = $&clk_swing_rst_v"
meas tran supply_rst avg i(vsup) from=$&rst_from to=$&rst_to
meas tran vrefp_rst avg i(vrp) from=$&rst_from to=$&rst_to
meas tran vrefn_rst avg i(vrn) from=$&rst_from to=$&rst_to
let rst_current_ua = -1e6*supply_rst
let vrefp_rst_ua = -1e6*vrefp_rst
let vrefn_rst_ua = -1e6*vrefn_rst
echo "rst_current_ua = $&rst_current_ua"
echo "vrefp_rst_ua = $&vrefp_rst_ua"
echo "vrefn_rst_ua = $&vrefn_rst_ua"
.endc
.end
