first integrator, input-referred noise from 10 khz to 2 mhz, differential, and its spectrum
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

* inputs through 100 ohm, vsig is the differential input that the noise is referred to; the
* differential dc is closed through edm against the static dac current, and rdm's noise is
* shorted by cdm far below the band
edm dmo 0 y1p y1n 1
rdm dmo dmf 1g
cdm dmf 0 1
einp vinp_s vcm dmf 0 -500
einn vinn_s vcm dmf 0 500
vsig vinp_s vinp_t dc 0 ac 1
rinp vinp_t vinp 100
rinn vinn_s vinn 100

xint1 vinp vinn dacn dacp vgp vgn y1p y1n b1_0 b1_1 b1_2 b1_3 0 0 vdd 0 integrator1

* r_2 into ota2's virtual ground, r_s1 into the summer
xr2 y1p y1n vcm vcm 0 resistor2
xrs1p y1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29
xrs1n y1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.29

* the dac's switches and resistors stay in place with the bit static; this is a .noise estimate,
* since ngspice has no periodic noise analysis for the clocked dac
.control
set num_threads=1
op
let out_cm_error_mv = 1000*((v(y1p) + v(y1n))/2 - v(vcm))
let out_diff_mv = 1000*(v(y1p) - v(y1n))
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"

* ngspice integrates the input-referred noise with the gain at the upper end of each step, which
* reads 3% high on an integrator at 20 points a decade; 200 keep it within 0.3%
noise v(y1p,y1n) vsig dec 200 10k 2meg
let vn_uvrms = 1e6*inoise_total
echo "vn_uvrms = $&vn_uvrms"

* input-referred spectrum, wide enough for the loop model to cover the band and beyond fs/2
noise v(y1p,y1n) vsig dec 20 1k 1g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
