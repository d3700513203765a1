ota1 mismatch sample, open-loop gain and output common mode with the ota1_ac loads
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

.control
set num_threads=1
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let vctrl_v = v(xdut.vctrl)
echo "cm_error_mv = $&cm_error_mv"
echo "vctrl_v = $&vctrl_v"
let cm_abs = abs(cm_error_mv)
set cm_ok = 0
if cm_abs le 60
  set cm_ok = 1
end

ac dec 10 1e3 1e4
let av_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_db find av_db at=1e3

* a sample passes with gain >= 26 db and the output common mode within 60 mv of vdd/2
set pass = 0
if gain_db ge 26
  set pass = $cm_ok
end
echo "pass = $pass"
.endc
.end
