ota2 common-mode feedback loop in the second integrator, with its real loads
.include benches/common/trim.sp

vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* the first integrator's outputs at vcm through 500 ohm, near their common-mode output impedance
* from 10 to 100 mhz (520 to 590 ohm at tt); only the differential dc of y2 is closed, through edm
* and below 1 hz, so the cmfb and not the bench sets the common mode
edm dmo 0 y2p y2n 1
rdm dmo dmf 1g
cdm dmf 0 1
ey1p y1p_s vcm dmf 0 -10
ey1n y1n_s vcm dmf 0 10
ry1p y1p_s y1p 500
ry1n y1n_s y1n 500

* r_2, c2 at the trimmed code, and ota2, as in the second integrator
xr2 y1p y1n vg2p vg2n 0 resistor2
xc2p vg2p y2n b2_0 b2_1 b2_2 b2_3 0 vdd 0 bank2
xc2n vg2n y2p b2_0 b2_1 b2_2 b2_3 0 vdd 0 bank2
xota vg2p vg2n y2p y2n 0 vdd 0 ota2
cw_vg2p vg2p 0 5.7f
cw_vg2n vg2n 0 7.8f
cw_y2p y2p 0 17.9f
cw_y2n y2n 0 11.8f

* r_s2 into the summer
xrs2p y2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=88.87
xrs2n y2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=88.87

* common-mode probe at the outputs, and one at the cmfb control node
iyp 0 y2p dc 0 ac 0
iyn 0 y2n dc 0 ac 0
ictl 0 xota.vctrl dc 0 ac 0

.control
set num_threads=1
op
let vctrl_v = v(xota.vctrl)
let idd_ma = -1000*i(vdd)
let out_cm_error_mv = 1000*((v(y2p) + v(y2n))/2 - v(vcm))
let in_cm_error_mv = 1000*((v(vg2p) + v(vg2n))/2 - v(vcm))
let out_diff_mv = 1000*(v(y2p) - v(y2n))
echo "vctrl_v = $&vctrl_v"
echo "idd_ma = $&idd_ma"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "in_cm_error_mv = $&in_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"

* loop gain as the product of the two node-to-node transfers, each taken with the loop closed
alter iyp ac = 0.5
alter iyn ac = 0.5
ac dec 40 1e3 10e9
let h_sense = v(xota.vctrl)/((v(y2p) + v(y2n))/2)
set first = $curplot
alter iyp ac = 0
alter iyn ac = 0
alter ictl ac = 1
ac dec 40 1e3 10e9
let h_drive = ((v(y2p) + v(y2n))/2)/v(xota.vctrl)
let t = -{$first}.h_sense*h_drive
let t_db = db(t)
let t_deg = 180*cph(t)/pi
meas ac loop_dc_db find t_db at=1e3
meas ac ugf_hz when t_db=0 fall=last
meas ac phase_deg find t_deg when t_db=0 fall=last
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
