ota1 common-mode feedback loop in the first integrator, with its real loads
.include cells/top/integrator1.spice
.include benches/common/trim.sp

vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* references and a static dac, as in the modulator
erp vrefp_e 0 vdd 0 {0.5 + 0.4/vdd}
rrp vrefp_e vrefp 20
erm vrefn_e 0 vdd 0 {0.5 - 0.4/vdd}
rrm vrefn_e vrefn 20
xdac vdd 0 vrefp vrefn dacp dacn vdd 0 dac

* inputs through 100 ohm, differential dc closed below 1 hz as in int1_loop
edm dmo 0 y1p y1n 1
rdm dmo dmf 1g
cdm dmf 0 1
einp vinp_s vcm dmf 0 -500
einn vinn_s vcm dmf 0 500
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xint1 vinp vinn dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 0 0 vdd 0 integrator1

* r_2 into ota2's virtual ground, r_s1 into the summer
xr2 y1p y1n vcm vcm 0 resistor2
xrs1p y1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
xrs1n y1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29

* common-mode probe at the outputs, and one at the cmfb control node
iyp 0 y1p dc 0 ac 0
iyn 0 y1n dc 0 ac 0
ictl 0 xint1.xota.vctrl dc 0 ac 0

.control
set num_threads=1
op
let vctrl_v = v(xint1.xota.vctrl)
let out_cm_error_mv = 1000*((v(y1p) + v(y1n))/2 - v(vcm))
let in_cm_error_mv = 1000*((v(vgp) + v(vgn))/2 - v(vcm))
echo "vctrl_v = $&vctrl_v"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "in_cm_error_mv = $&in_cm_error_mv"

* loop gain as the product of the two node-to-node transfers, each taken with the loop closed
alter iyp ac = 0.5
alter iyn ac = 0.5
ac dec 40 1e3 10e9
let h_sense = v(xint1.xota.vctrl)/((v(y1p) + v(y1n))/2)
set first = $curplot
alter iyp ac = 0
alter iyn ac = 0
alter ictl ac = 1
ac dec 40 1e3 10e9
let h_drive = ((v(y1p) + v(y1n))/2)/v(xint1.xota.vctrl)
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
