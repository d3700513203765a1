both integrators held in reset at +0.25 fs, the voltage across each bank after 8 cycles
.include cells/top/integrator1.spice
.include cells/top/integrator2.spice
.include benches/common/trim.sp

.param period = 3.90625n
.param t_rst = {18*period}
.param t_read = {t_rst + 8*period}

vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* rst high through the operating point, low while the banks charge, high again for 8 cycles
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {t_rst} 0 {t_rst + 0.2n} {vdd})

* first integrator at +0.25 fs, 0.2 v differential through r_in, for 18 cycles to about 0.4 v
* across each bank; the dac is held off in reset, so its outputs float
einp vinp_s vcm vdd 0 {0.1/vdd}
einn vinn_s vcm vdd 0 {-0.1/vdd}
rinp vinp_s vinp 100
rinn vinn_s vinn 100
rdacp dacp vcm 1g
rdacn dacn vcm 1g
xint1 vinp vinn dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 0 rst vdd 0 integrator1
xr2 y1p y1n vcm vcm 0 resistor2
xrs1p y1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
xrs1n y1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29

* second integrator on its own, driven 0.1 v a side for the last 14 cycles before reset, also
* about 0.4 v across each bank
vstep step 0 pwl(0 0 {4*period} 0 {4*period + 0.1n} 0.1)
ey1p u1p vcm step 0 1
ey1n u1n vcm step 0 -1
xint2 u1p u1n y2p y2n b2_0 b2_1 b2_2 b2_3 0 rst vdd 0 integrator2
xrs2p y2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=88.87
xrs2n y2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=88.87

.control
set num_threads=1
save vgp vgn y1p y1n y2p y2n xint2.vg2p xint2.vg2n vcm
* t_rst and t_read of the parameters above, as the control block reads no expressions
set t_rst = 70.3125n
set t_read = 101.5625n
tran 10p 104n 0 50p

* bank voltages, vg - y on each side
let bank1p = v(vgp) - v(y1n)
let bank1n = v(vgn) - v(y1p)
let bank2p = v(xint2.vg2p) - v(y2n)
let bank2n = v(xint2.vg2n) - v(y2p)
let out1_cm = (v(y1p) + v(y1n))/2 - v(vcm)
let out2_cm = (v(y2p) + v(y2n))/2 - v(vcm)
meas tran bank1p_start find bank1p at=$t_rst
meas tran bank1n_start find bank1n at=$t_rst
meas tran bank2p_start find bank2p at=$t_rst
meas tran bank2n_start find bank2n at=$t_rst
meas tran bank1p_end find bank1p at=$t_read
meas tran bank1n_end find bank1n at=$t_read
meas tran bank2p_end find bank2p at=$t_read
meas tran bank2n_end find bank2n at=$t_read
meas tran out1_cm_end find out1_cm at=$t_read
meas tran out2_cm_end find out2_cm at=$t_read

let bank1p_start_mv = 1000*bank1p_start
let bank1n_start_mv = 1000*bank1n_start
let bank2p_start_mv = 1000*bank2p_start
let bank2n_start_mv = 1000*bank2n_start
let bank1p_mv = 1000*bank1p_end
let bank1n_mv = 1000*bank1n_end
let bank2p_mv = 1000*bank2p_end
let bank2n_mv = 1000*bank2n_end
let bank1_reset_mv = 500*(abs(bank1p_end) + abs(bank1n_end) + abs(abs(bank1p_end) - abs(bank1n_end)))
let bank2_reset_mv = 500*(abs(bank2p_end) + abs(bank2n_end) + abs(abs(bank2p_end) - abs(bank2n_end)))
let out1_cm_error_mv = 1000*out1_cm_end
let out2_cm_error_mv = 1000*out2_cm_end
echo "bank1p_start_mv = $&bank1p_start_mv"
echo "bank1n_start_mv = $&bank1n_start_mv"
echo "bank2p_start_mv = $&bank2p_start_mv"
echo "bank2n_start_mv = $&bank2n_start_mv"
echo "bank1p_mv = $&bank1p_mv"
echo "bank1n_mv = $&bank1n_mv"
echo "bank2p_mv = $&bank2p_mv"
echo "bank2n_mv = $&bank2n_mv"
echo "bank1_reset_mv = $&bank1_reset_mv"
echo "bank2_reset_mv = $&bank2_reset_mv"
echo "out1_cm_error_mv = $&out1_cm_error_mv"
echo "out2_cm_error_mv = $&out2_cm_error_mv"
.endc
.end
