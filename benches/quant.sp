quantizer: comparator, sr latch, retimer and dac on a fixed +-5 mV pattern

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/comparator.spice
.include cells/retimer.spice
.include cells/dac.spice
.include cells/resistor1.spice

* supplies and references
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vref cm 0 {vdd/2}

* the pattern can be centred on a comparator offset (the loop model's runs under mismatch); the row runs it at zero
.param pattern_shift = 0
vshp cmp cm {pattern_shift/2}
vshn cmn cm {-pattern_shift/2}
vrp refp 0 {vdd/2+0.4}
vrn refn 0 {vdd/2-0.4}
rrp refp vrefp 10
rrn refn vrefn 10

* clock, 256 mhz from 50 ohm with 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p 1.90312n 3.90625n)
rclk clksrc clkin 50

* input pattern, half of the differential value on each side, changed at each falling edge
vinp srcp cmp pwl(
+ 0.0000n 2.5m 3.9281n 2.5m 4.0281n -2.5m 7.8344n -2.5m 7.9344n 2.5m 11.7406n 2.5m
+ 11.8406n -2.5m 15.6469n -2.5m 15.7469n 2.5m 23.4594n 2.5m 23.5594n -2.5m 31.2719n -2.5m
+ 31.3719n 2.5m 42.9906n 2.5m 43.0906n -2.5m 54.7094n -2.5m 54.8094n 2.5m 58.6156n 2.5m
+ 58.7156n -2.5m 66.4281n -2.5m 66.5281n 2.5m 74.2406n 2.5m 74.3406n -2.5m 78.1469n -2.5m
+ 78.2469n 2.5m 93.7719n 2.5m 93.8719n -2.5m 97.6781n -2.5m 97.7781n 2.5m 101.5844n 2.5m
+ 101.6844n -2.5m 117.2094n -2.5m 117.3094n 2.5m 121.1156n 2.5m 121.2156n -2.5m 125.0219n -2.5m
+ 125.1219n 2.5m 132.8344n 2.5m 132.9344n -2.5m 140.6469n -2.5m 140.7469n 2.5m 144.5531n 2.5m
+ 144.6531n -2.5m 152.3656n -2.5m 152.4656n 2.5m)
vinn cmn srcn pwl(
+ 0.0000n 2.5m 3.9281n 2.5m 4.0281n -2.5m 7.8344n -2.5m 7.9344n 2.5m 11.7406n 2.5m
+ 11.8406n -2.5m 15.6469n -2.5m 15.7469n 2.5m 23.4594n 2.5m 23.5594n -2.5m 31.2719n -2.5m
+ 31.3719n 2.5m 42.9906n 2.5m 43.0906n -2.5m 54.7094n -2.5m 54.8094n 2.5m 58.6156n 2.5m
+ 58.7156n -2.5m 66.4281n -2.5m 66.5281n 2.5m 74.2406n 2.5m 74.3406n -2.5m 78.1469n -2.5m
+ 78.2469n 2.5m 93.7719n 2.5m 93.8719n -2.5m 97.6781n -2.5m 97.7781n 2.5m 101.5844n 2.5m
+ 101.6844n -2.5m 117.2094n -2.5m 117.3094n 2.5m 121.1156n 2.5m 121.2156n -2.5m 125.0219n -2.5m
+ 125.1219n 2.5m 132.8344n 2.5m 132.9344n -2.5m 140.6469n -2.5m 140.7469n 2.5m 144.5531n 2.5m
+ 144.6531n -2.5m 152.3656n -2.5m 152.4656n 2.5m)

* summer output, about 25 kohm per side with its compensation capacitance (tau = 4 ns)
xsrp srcp inp vss sky130_fd_pr__res_high_po w=1 l=75.68
xsrn srcn inn vss sky130_fd_pr__res_high_po w=1 l=75.68
xcsp srcp inp sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
xcsn srcn inn sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* quantizer
xcomp inp inn clk q qb vdd vss comparator
xret clkin q qb dpp dpn dnn dnp clk dout 0 0 vdd vss retimer
xdac dpp dpn dnn dnp vrefp vrefn dacp dacn vdd vss dac

* dac loads: r_dac into the first integrator's virtual grounds, and the direct-path attenuator
xres cm cm dacp dacn outp outn vss resistor1
rvgp outp cm 10
rvgn outn cm 10
xatt dacp dacn vss sky130_fd_pr__res_high_po w=1 l=127.94

* output load
xload dout vss vss vddl vddl doutb sky130_fd_sc_hd__inv_1

.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
save v(inp) v(inn) v(srcp) v(srcn) v(clk) v(q) v(qb) v(dpp) v(dpn) v(dnn) v(dnp) v(dacp) v(dacn) i(vsup) v(vdd)
tran 10p 161n

* the pattern's bits, compared at rising edge k and seen at the dac after falling edge k
compose bits values 1 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 0 1 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1 1 0 0 1 0 0 1
let pattern = 2*bits - 1
let dacd = v(dacp) - v(dacn)
let period = 3.90625e-9
let first = 2.025e-9
meas tran supply find v(vdd) at=1n
let half = supply/2

* a bit is wrong unless the dac still holds the previous bit 0.1 ns before its falling edge at clkin
* and is past 90% of its settled level with the new sign 0.5 ns after it
let errors = 0
let transitions = 0
let up = 0
let tcqsum = 0
let delaysum = 0
let tcqup = 0
let tcqmax = 0
let tdecmax = 0
let pairmax = 0
let k = 1
while k < 40
  let fall = first + k*period + period/2
  let tcheck = fall + 0.5e-9
  let tbefore = fall - 0.1e-9
  let tend = fall + period - 0.1e-9
  meas tran vcheck find dacd at=$&tcheck
  meas tran vbefore find dacd at=$&tbefore
  meas tran vend find dacd at=$&tend
  let want = pattern[k]
  let was = pattern[k-1]
  let good = (vend*want gt 0)*(vcheck*want ge 0.9*abs(vend))*(vbefore*was gt 0)
  let errors = errors + 1 - good
  let change = good*(want ne was)
  if change
    let tfrom = fall - 0.1e-9
    let rise = first + k*period - 0.1e-9
    meas tran tclkfall when v(clk)=$&half fall=1 td=$&tfrom
    meas tran tcross when dacd=0 cross=1 td=$&tfrom
    meas tran tplus when v(dacp)=$&half cross=1 td=$&tfrom
    meas tran tminus when v(dacn)=$&half cross=1 td=$&tfrom
    meas tran tclkrise when v(clk)=$&half rise=1 td=$&rise
    meas tran tq when v(q)=$&half cross=1 td=$&rise
    let tcq = tcross - tclkfall
    let tdec = tq - tclkrise
    let pair = abs(tplus - tminus)
    let transitions = transitions + 1
    let tcqsum = tcqsum + tcq
    let delaysum = delaysum + tcross - tclkrise
    let tcqmax = tcqmax + (tcq - tcqmax)*(tcq gt tcqmax)
    let tdecmax = tdecmax + (tdec - tdecmax)*(tdec gt tdecmax)
    let pairmax = pairmax + (pair - pairmax)*(pair gt pairmax)
    if want gt 0
      let up = up + 1
      let tcqup = tcqup + tcq
    end
  end
  let k = k + 1
end

let from = first + 2*period
let to = first + 38*period

* differential kickback seen at the comparator inputs
let kick = abs(v(inp) - v(inn) - v(srcp) + v(srcn))
meas tran kickback max kick from=$&from to=$&to

* supply current over 36 whole cycles
meas tran isupply avg i(vsup) from=$&from to=$&to

echo "errors = $&errors"
echo "transitions = $&transitions"

* timing only from decisions that moved the dac; a run with none prints no timing, so nothing reads a zero
if transitions gt 0
  let down = transitions - up
  let tcq_ns = 1e9*tcqsum/transitions
  let tcq_max_ns = tcqmax*1e9
  let loop_delay_ns = 1e9*delaysum/transitions
  let tdec_ns = tdecmax*1e9
  let updown = abs(tcqup/(up + (up eq 0)) - (tcqsum - tcqup)/(down + (down eq 0)))
  let dac_skew_ps = 1e12*(pairmax + (updown - pairmax)*(updown gt pairmax))
  echo "tcq_ns = $&tcq_ns"
  echo "tcq_max_ns = $&tcq_max_ns"
  echo "loop_delay_ns = $&loop_delay_ns"
  echo "tdec_ns = $&tdec_ns"
  echo "dac_skew_ps = $&dac_skew_ps"
end
let current_ua = -isupply*1e6
echo "current_ua = $&current_ua"
let kickback_mv = kickback*1e3
echo "kickback_mv = $&kickback_mv"
.endc
.end
