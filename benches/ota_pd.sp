ota1 and ota2 power-down, supply current with pd high and wake-up from pd's fall, alone and in the loop filter
.include cells/top/integrator1.spice
.include cells/top/integrator2.spice
.include benches/common/trim.sp

vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* pd high for 2 us, then low; every ota on a supply of its own
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* each ota alone, inputs at vcm through 30 kohm as r_in and its own bank from output to input. with the
* banks to vcm instead, the common-mode loop rings at slow_cold before and after pd was added, because
* c1 no longer feeds the output common mode back to the inputs
r1p vcm a1p 30k
r1n vcm a1n 30k
xota1 a1p a1n o1p o1n pd vdd1 0 ota1
xc1p a1p o1n b1_0 b1_1 b1_2 b1_3 vdd 0 bank1
xc1n a1n o1p b1_0 b1_1 b1_2 b1_3 vdd 0 bank1
r2p vcm a2p 30k
r2n vcm a2n 30k
xota2 a2p a2n o2p o2n pd vdd2 0 ota2
xc2p a2p o2n b2_0 b2_1 b2_2 b2_3 vdd 0 bank2
xc2n a2n o2p b2_0 b2_1 b2_2 b2_3 vdd 0 bank2

* the loop filter as in the modulator, input at vcm, with the dac off as in pd: its outputs
* float on r_dac and the summer's attenuator, which is the path from y1 and y2 to the input
xint1 vcm vcm dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 pd 0 vdda 0 integrator1
xint2 y1p y1n y2p y2n b2_0 b2_1 b2_2 b2_3 pd 0 vddb 0 integrator2
xsum y1p y1n y2p y2n dacp dacn sump sumn 0 summer

.control
set num_threads=1
save v(vdd) v(vcm) v(o1p) v(o1n) v(o2p) v(o2n) v(y1p) v(y1n) v(y2p) v(y2n) v(xota1.vctrl) v(xota2.vctrl)
+ v(xint1.xota.vctrl) v(xint2.xota.vctrl) i(vdd1) i(vdd2) i(vdda) i(vddb)
+ v(xota1.vcmfb) v(xota2.vcmfb) v(xota1.vdiv)
tran 1n 5u

* pd state, averaged over its last half microsecond
meas tran i1 avg i(vdd1) from=1.5u to=2u
meas tran i2 avg i(vdd2) from=1.5u to=2u
meas tran ia avg i(vdda) from=1.5u to=2u
meas tran ib avg i(vddb) from=1.5u to=2u
let pd_ota1_na = -1e9*i1
let pd_ota2_na = -1e9*i2
let pd_int1_na = -1e9*ia
let pd_int2_na = -1e9*ib
echo "pd_ota1_na = $&pd_ota1_na"
echo "pd_ota2_na = $&pd_ota2_na"
echo "pd_int1_na = $&pd_int1_na"
echo "pd_int2_na = $&pd_int2_na"
meas tran pd_out1_v find v(o1p) at=2u
meas tran pd_vctrl1_v find v(xota1.vctrl) at=2u
meas tran pd_out2_v find v(o2p) at=2u
meas tran pd_vctrl2_v find v(xota2.vctrl) at=2u
meas tran pd_y1_v find v(y1p) at=2u
meas tran pd_y2_v find v(y2p) at=2u

* wake-up: the last sample at which each output common mode is off vdd/2 by over 60 mv, from pd's
* fall; a common mode that never leaves the band gives 0
let e1 = abs((v(o1p) + v(o1n))/2 - v(vcm))
let e2 = abs((v(o2p) + v(o2n))/2 - v(vcm))
let ey1 = abs((v(y1p) + v(y1n))/2 - v(vcm))
let ey2 = abs((v(y2p) + v(y2n))/2 - v(vcm))
let after = time gt 2.001e-6
let wake_ota1_ns = 1e9*vecmax(after*(e1 gt 0.06)*abs(time - 2.001e-6))
let wake_ota2_ns = 1e9*vecmax(after*(e2 gt 0.06)*abs(time - 2.001e-6))
let wake_int1_ns = 1e9*vecmax(after*(ey1 gt 0.06)*abs(time - 2.001e-6))
let wake_int2_ns = 1e9*vecmax(after*(ey2 gt 0.06)*abs(time - 2.001e-6))
echo "wake_ota1_ns = $&wake_ota1_ns"
echo "wake_ota2_ns = $&wake_ota2_ns"
echo "wake_int1_ns = $&wake_int1_ns"
echo "wake_int2_ns = $&wake_int2_ns"

* settled again at the end, so that no crossing is still to come
let settled_ota1_mv = 1000*e1[length(e1) - 1]
let settled_ota2_mv = 1000*e2[length(e2) - 1]
let settled_int1_mv = 1000*ey1[length(ey1) - 1]
let settled_int2_mv = 1000*ey2[length(ey2) - 1]
echo "settled_ota1_mv = $&settled_ota1_mv"
echo "settled_ota2_mv = $&settled_ota2_mv"
echo "settled_int1_mv = $&settled_int1_mv"
echo "settled_int2_mv = $&settled_int2_mv"
meas tran a1 avg i(vdd1) from=4.5u to=5u
meas tran a2 avg i(vdd2) from=4.5u to=5u
let on_ota1_ua = -1e6*a1
let on_ota2_ua = -1e6*a2
echo "on_ota1_ua = $&on_ota1_ua"
echo "on_ota2_ua = $&on_ota2_ua"

* drops of the supply switches when on
meas tran c1 find v(xota1.vcmfb) at=5u
meas tran c2 find v(xota2.vcmfb) at=5u
meas tran d1 find v(xota1.vdiv) at=5u
meas tran supply find v(vdd) at=5u
let cmfb_drop1_mv = 1000*(supply - c1)
let cmfb_drop2_mv = 1000*(supply - c2)
let divider_drop1_mv = 1000*(supply - d1)
echo "cmfb_drop1_mv = $&cmfb_drop1_mv"
echo "cmfb_drop2_mv = $&cmfb_drop2_mv"
echo "divider_drop1_mv = $&divider_drop1_mv"
.endc
.end
