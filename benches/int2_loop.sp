second integrator, differential loop gain of ota2 driven by the first integrator
.include cells/top/integrator1.spice
.include cells/top/integrator2.spice
.include benches/common/trim.sp

vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* references and a static dac, as in the modulator
erp vrefp_e 0 vdd 0 {0.5 + 0.4/vdd}
rrp vrefp_e vrefp 20
erm vrefn_e 0 vdd 0 {0.5 - 0.4/vdd}
rrm vrefn_e vrefn 20
xdac vdd 0 vrefp vrefn dacp dacn vdd 0 dac

* inputs through 100 ohm; the differential dc of y1 is closed below 1 hz against the static dac current
edm dmo 0 y1p y1n 1
rdm dmo dmf 1g
cdm dmf 0 1
einp vinp_s vcm dmf 0 -500
einn vinn_s vcm dmf 0 500
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xint1 vinp vinn dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 0 0 vdd 0 integrator1
xint2 y1p y1n y2p y2n b2_0 b2_1 b2_2 b2_3 0 0 vdd 0 integrator2

* summer branches, r_s1 and r_s2
xrs1p y1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
xrs1n y1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
xrs2p y2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=88.87
xrs2n y2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=88.87

* differential probes at the outputs and at the virtual grounds
iyp 0 y2p dc 0 ac 0
iyn 0 y2n dc 0 ac 0
igp 0 xint2.vg2p dc 0 ac 0
ign 0 xint2.vg2n dc 0 ac 0

.control
set num_threads=1
op
let out_cm_error_mv = 1000*((v(y2p) + v(y2n))/2 - v(vcm))
let vg_cm_error_mv = 1000*((v(xint2.vg2p) + v(xint2.vg2n))/2 - v(vcm))
let out_diff_mv = 1000*(v(y2p) - v(y2n))
let vctrl_v = v(xint2.xota.vctrl)
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "vg_cm_error_mv = $&vg_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "vctrl_v = $&vctrl_v"

* loop gain as the return ratio of the ota's transconductance. two injections, at the outputs
* and at the virtual grounds, give the admittance matrix of half a between xint2.vg2p and y2n; the
* passive coupling (c1, gate-drain capacitance) is reciprocal, so the ota's share is y21 - y12
alter iyp ac = 0.5
alter iyn ac = -0.5
ac dec 40 1e3 10e9
let z12 = v(xint2.vg2p)/(-0.5)
let z22 = v(y2n)/(-0.5)
set first = $curplot
alter iyp ac = 0
alter iyn ac = 0
alter igp ac = 0.5
alter ign ac = -0.5
ac dec 40 1e3 10e9
let z11 = v(xint2.vg2p)/0.5
let z21 = v(y2n)/0.5
let z12 = {$first}.z12
let z22 = {$first}.z22
let dz = z11*z22 - z12*z21
let y11 = z22/dz
let y12 = -z12/dz
let y21 = -z21/dz
let y22 = z11/dz
let t = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let hfwd = (v(y2p) - v(y2n))/(v(xint2.vg2p) - v(xint2.vg2n))
let t_db = db(t)
let t_deg = 180*cph(t)/pi
let a_db = db(hfwd)
meas ac gain_db find a_db at=1e3
meas ac loop_peak_db max t_db
* the loop gain also rises through 0 db near 0.5 mhz, where c1 starts to close the loop
meas ac ugf_hz when t_db=0 fall=last
meas ac phase_deg find t_deg when t_db=0 fall=last
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
