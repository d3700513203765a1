ota1 open-loop ac, loaded by c1, r_2, r_s1 and its own cmfb sense
.include benches/common/trim.sp

vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* inputs through r_in and r_dac to vdd/2; only the differential dc is closed, through edm and
* below 1 hz, so the cmfb and not the bench sets the common mode
edm dmo 0 outp outn 1
rdm dmo dmf 1g
cdm dmf 0 1
einp sinp_e vcm dmf 0 -10
einn sinn_e vcm dmf 0 10
vacp sinp_e sinp dc 0 ac 0.5
vacn sinn_e sinn dc 0 ac 0.5 180
vmip sinp rinp 0
vmin sinn rinn 0
vmdp vcm rdacp 0
vmdn vcm rdacn 0
xres rinp rinn rdacp rdacn inp inn 0 resistor1
cw_inp inp 0 5.9f
cw_inn inn 0 8.3f

xdut inp inn outp outn 0 vdd 0 ota1

* c1 at the trimmed code, to the virtual ground held at vcm
xc1p vcm outn b1_0 b1_1 b1_2 b1_3 0 vdd 0 bank1
xc1n vcm outp b1_0 b1_1 b1_2 b1_3 0 vdd 0 bank1

* r_2 into ota2's virtual ground, r_s1 into the summer
xr2 outp outn vcm vcm 0 resistor2
xrs1p outp vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
xrs1n outn vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
cw_outp outp 0 15.4f
cw_outn outn 0 14.0f

* output short for gm and c_in, 1 ff in normal runs
vmsp outp shp 0
vmsn outn shn 0
cshp shp vcm 1f
cshn shn vcm 1f

.control
set num_threads=1
op
let out_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let in_cm_error_mv = 1000*((v(inp) + v(inn))/2 - v(vcm))
let out_diff_mv = 1000*(v(outp) - v(outn))
let vctrl_v = v(xdut.vctrl)
let idd_ma = -1000*i(vdd)
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "in_cm_error_mv = $&in_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "vctrl_v = $&vctrl_v"
echo "idd_ma = $&idd_ma"

ac dec 20 1e3 10e9
let av = (v(outp) - v(outn))/(v(inp) - v(inn))
let av_db = db(av)
meas ac gain_db find av_db at=1e3
meas ac gbw_hz when av_db=0
let gbw_mhz = gbw_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
let av_phase = 180/pi*cph(av)
set wr_singlescale
set wr_vecnames
wrdata bode.txt av_db av_phase

alter cshp = 1
alter cshn = 1
ac lin 1 1e6 1e6
let gm_ms = 1000*abs(i(vmsn)/v(inp))
let cin_ff = 1e15*imag((i(vmip) + i(vmdp))/v(inp))/(2*pi*1e6)
echo "gm_ms = $&gm_ms"
echo "cin_ff = $&cin_ff"
.endc
.end
