comparator offset and hysteresis from a slow differential ramp up and down, at 256 mhz
.include cells/comparator.spice
.include cells/retimer.spice

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vref cm 0 {vdd/2}

* clock, 256 mhz from 50 ohm with 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p 1.90312n 3.90625n)
rclk clksrc clkin 50

* differential input d = ctr + spanc*rampc + spanf*rampf. rampc rises from -1 to 1 over 100 cycles
* from edge 4, rampf over 150 cycles and falls back over 150
vctr ctr 0 dc 0
vspanc spanc 0 dc 60m
vspanf spanf 0 dc 0
vrampc rampc 0 pwl(0 -1 17.650n -1 408.275n 1)
vrampf rampf 0 pwl(0 -1 17.650n -1 603.588n 1 1189.525n -1)
bd d 0 v = v(ctr) + v(spanc)*v(rampc) + v(spanf)*v(rampf)
einp srcp cm d 0 0.5
einn srcn cm d 0 -0.5

* summer output, about 25 kohm per side with its compensation capacitance (tau = 4 ns)
xsrp srcp inp vss sky130_fd_pr__res_high_po w=1 l=75.68
xsrn srcn inn vss sky130_fd_pr__res_high_po w=1 l=75.68
xcsp srcp inp sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
xcsn srcn inn sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* comparator with its latch, loaded by the retimer
xcomp inp inn clk q qb vdd vss comparator
xret clkin q qb dpp dpn dnn dnp clk dout 0 0 vdd vss retimer

.nodeset v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(d) v(q) v(vdd)
let period = 3.90625e-9
let first = 2.025e-9

* coarse: the first rising decision on the fast ramp
tran 50p 412.2n
let half = 0.5*v(vdd)[0]
meas tran tcoarse when v(q)=$&half rise=1
let kc = floor((tcoarse - first)/period)
let tc1 = first + kc*period
let tc0 = tc1 - period
meas tran dc1 find v(d) at=$&tc1
meas tran dc0 find v(d) at=$&tc0
let center = (dc0 + dc1)/2
let coarse_mv = 1000*center
echo "coarse_mv = $&coarse_mv"

* fine: 3 mv about the coarse trip point, up then down
alter vspanc dc = 0
alter vspanf dc = 1.5m
* half a fine step off the coarse grid, so no fine decision sits exactly on the coarse trip point
let center = center + 10e-6
alter vctr dc = $&center
tran 50p 1197.3n
let half = 0.5*v(vdd)[0]
let peak = 603.588e-9
meas tran tup when v(q)=$&half rise=1
meas tran tdown when v(q)=$&half fall=1 td=$&peak
let ku = floor((tup - first)/period)
let tu1 = first + ku*period
let tu0 = tu1 - period
let kd = floor((tdown - first)/period)
let td1 = first + kd*period
let td0 = td1 - period
meas tran du1 find v(d) at=$&tu1
meas tran du0 find v(d) at=$&tu0
meas tran dd1 find v(d) at=$&td1
meas tran dd0 find v(d) at=$&td0
let up_mv = 1000*(du0 + du1)/2
let down_mv = 1000*(dd0 + dd1)/2
let step_uv = 1e6*abs(du1 - du0)
let offset_mv = (up_mv + down_mv)/2
let hysteresis_mv = up_mv - down_mv
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "step_uv = $&step_uv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
