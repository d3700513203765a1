* ota output current against differential input and output, for the loop model
* the deck places the ota as xdut between inp, inn, outp and outn
vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5

* inputs at vcm plus and minus half of vid, with a meter for the input current
vid vid 0 dc 0 ac 1
einp sinp vcm vid 0 0.5
einn sinn vcm vid 0 -0.5
vmip sinp inp 0
vmin sinn inn 0

* the output source floats, so the cmfb sets the common mode as in the loop. forcing both sides
* to vcm would leave the cmfb open and drive its control to a rail
* vod = vfrac*(vdd - 0.02), so the grid is in fractions of the supply and reaches the rails
vfrac frac 0 0
eod sp sn frac 0 {vdd - 0.02}
vmop outp sp 0
vmon outn sn 0

.control
set num_threads=1
save v(sp) v(sn) v(inp) i(vmop) i(vmon) i(vmip)

* input capacitance per side, outputs shorted by the output source
ac lin 1 1e6 1e6
let cin_ff = 1e15*imag(i(vmip)/v(inp))/(2*pi*1e6)
echo "cin_ff = $&cin_ff"

* hspice mode (ngbehavior=hsa) restarts every dc sweep point from scratch with gmin stepping,
* over a minute per thousand points here. standard mode keeps the sweep continuous, and ngspice
* reads the mode again only when it sources a file, hence the empty script
set ngbehavior=std
echo *ng_script > standard.sp
source standard.sp

dc vid -1.5 1.5 5m vfrac -1 1 0.025
let vod = v(sp) - v(sn)
let current = i(vmop) - i(vmon)
set wr_singlescale
set wr_vecnames
wrdata curve.txt vod current

* slopes at the origin
dc vid -1m 1m 1m
let current = i(vmop) - i(vmon)
let gm_ms = 1000*(current[2] - current[0])/2e-3
echo "gm_ms = $&gm_ms"
dc vfrac -10m 10m 10m
let current = i(vmop) - i(vmon)
let vod = v(sp) - v(sn)
let go_us = -1e6*(current[2] - current[0])/(vod[2] - vod[0])
echo "go_us = $&go_us"

* input-referred offset at vod = 0
dc vid -0.3 0.3 0.5m
let current = i(vmop) - i(vmon)
meas dc offset when current=0 cross=1
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
.endc
