quantizer near its thresholds: decisions that end at the falling edge, wired as in farloop

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/comparator.spice
.include cells/retimer.spice
.include cells/dac.spice
.include cells/resistor1.spice
.include cells/summer.spice

* supplies and references, each reference through 20 ohm
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vref cm 0 {vdd/2}
vrp refp 0 {vdd/2+0.4}
vrn refn 0 {vdd/2-0.4}
rrp refp vrefp 20
rrn refn vrefn 20

* clock, 256 mhz from 50 ohm with 50 ps edges; decision k on the rising edge at 0.2 ns + k*3.90625 ns
vclk clksrc 0 pulse(0 {vdd} 0.2n 50p 50p 1.90312n 3.90625n)
rclk clksrc clkin 50

* the sum node is driven by the summer itself, so its source impedance (30.6 kohm and 133 ff a side) and the
* dac's direct path are those of the loop. Both integrator outputs carry the drive, so vin, the sum node's
* differential voltage with the dac's part left out, is w12 of it: w12 = (1/r_s1 + 1/r_s2)/(1/r_s1 + 1/r_s2 + 1/r_0)
* with r_s1 = 100, r_s2 = 76.0 and r_0 = 105.5 kohm. vin is vpre for decisions 0 to 2 and vtest from the
* falling edge after decision 2, so decision 3 is the one near the threshold
.param w12 = {(1/100 + 1/76)/(1/100 + 1/76 + 1/105.5)}
vpre pre 0 dc 0
vtest tst 0 dc 0
vstep stp 0 pwl(0 0 9.9n 0 10.0n 1)
bdp yp cm v = (v(pre)*(1 - v(stp)) + v(tst)*v(stp))/(2*w12)
bdn cm yn v = (v(pre)*(1 - v(stp)) + v(tst)*v(stp))/(2*w12)
xsum yp yn yp yn dacp dacn sump sumn vss summer

* quantizer and dac, with r_dac crossed into the first integrator's virtual grounds as in farloop
xcmp sump sumn clkq q qb vdd vss comparator
xret clkin q qb dpp dpn dnn dnp clkq dout 0 0 vdd vss retimer
xdac dpp dpn dnn dnp vrefp vrefn dacp dacn vdd vss dac
xres cm cm dacn dacp vgp vgn vss resistor1
rvgp vgp cm 10
rvgn vgn cm 10
xload dout vss vss vddl vddl doutb sky130_fd_sc_hd__inv_1

* wire loads between the blocks, from the floorplan as in farloop
cw_sump sump vss 3.1f
cw_sumn sumn vss 4.7f
cw_dacp dacp vss 11.9f
cw_dacn dacn vss 11.9f
cw_q q vss 1.2f
cw_qb qb vss 2.0f
cw_clkq clkq vss 0.9f
cw_dpp dpp vss 4.8f
cw_dpn dpn vss 4.2f
cw_dnn dnn vss 3.5f
cw_dnp dnp vss 3.4f

* the comparator's sr latch starts on the bit of the first three decisions (qside 0 for a low bit, 1 for a high
* one); the clock starts low, so the strongarm is in reset at the operating point
.param qside = 0
.ic v(q)={qside*vdd} v(qb)={(1 - qside)*vdd}

* For each sign, three decisions at vin = -100 mV times the sign, then decision 3 at vtest. Half a cycle after
* the falling edge that follows decision 3 (at the next rising edge) the dac holds the old bit (dacp - dacn
* past half its old level with the old sign), the new bit (past half with the new sign) or neither: a split.
* Bisection on u = sign*vin from -100 mV (the old bit) to +100 mV (the new one) finds the boundary to res;
* once an input splits, the band's edges on both sides are found to res as well. split_inputs is the band's
* width in steps of 0.1 uV, rounded, and at least one once any input splits. late_ns is the latest dac
* crossing after clkq's falling edge among the inputs that gave the new bit.
.control
set num_threads=1
save v(clkq) v(dacp) v(dacn) v(vdd) v(sump) v(sumn)
let period = 3.90625e-9
let ftest = 0.2e-9 + 3.5*period
let tbefore = ftest - 0.1e-9
let tcheck = ftest + period/2
let tfrom = ftest - 0.1e-9
let tstop = tcheck + 0.1e-9
let res = 1e-8
let grid = 1e-7
let tlong = ftest + period + 0.2e-9
let trfrom = 0.2e-9 + 3*period - 0.2e-9
let nsweep = 16
let dvec = vector(17)
let qvec = vector(17)
let svec = vector(17)
let lvec = vector(17)
* every scalar that the sweep sets after a tran is made here, in the plot that outlives the runs
let thr = 0
let step = 0
let d = 0
let full = 0
let gain = 0
let sq = 0
let uprev = 0
let fprev = 0
let worst = 0
let short = 0
let f = 0
let u = 0
let sq_uv = 0
let rise_sq_uv = 0
let fall_sq_uv = 0
let split_inputs = 0
let out_of_order = 0
let runs = 0
let late = 0
let dir = 0
while dir lt 2
  let sgn = 1 - 2*dir
  alterparam qside = $&dir
  reset
  option noinit
  let vset = -0.1*sgn
  alter vpre dc = vset
  let lo = -0.1
  let hi = 0.1
  let a = 0
  let b = 0
  let found = 0
  let phase = 1
  while phase lt 4
    * phase 1 bisects until an input splits or the old and new bits are res apart; 2 and 3 find the band's edges
    if phase eq 1
      if hi - lo le res
        let phase = 4
      end
    end
    if phase eq 2
      if a - lo le res
        let phase = 3
      end
    end
    if phase eq 3
      if hi - b le res
        let phase = 4
      end
    end
    if phase lt 4
      let m = (lo + hi)/2
      if phase eq 2
        let m = (lo + a)/2
      end
      if phase eq 3
        let m = (b + hi)/2
      end
      let vset = sgn*m
      alter vtest dc = vset
      tran 10p $&tstop
      let dacd = v(dacp) - v(dacn)
      meas tran vbefore find dacd at=$&tbefore
      meas tran vcheck find dacd at=$&tcheck
      let runs = runs + 1
      * 0 old bit, 1 split, 2 new bit
      let cls = 1 + (vcheck*vbefore lt -0.5*vbefore*vbefore) - (vcheck*vbefore gt 0.5*vbefore*vbefore)
      if cls eq 2
        meas tran supply find v(vdd) at=0.5n
        let half = supply/2
        meas tran tclk when v(clkq)=$&half fall=1 td=$&tfrom
        meas tran tcross when dacd=0 cross=1 td=$&tfrom
        let delay = tcross - tclk
        let late = late + (delay - late)*(delay gt late)
      end
      if phase eq 1
        if cls eq 0
          let lo = m
        end
        if cls eq 2
          let hi = m
        end
        if cls eq 1
          let a = m
          let b = m
          let found = 1
          let phase = 2
        end
      else
        if phase eq 2
          if cls eq 0
            let lo = m
          else
            let out_of_order = out_of_order + (cls eq 2)
            let a = m
          end
        else
          if cls eq 2
            let hi = m
          else
            let out_of_order = out_of_order + (cls eq 0)
            let b = m
          end
        end
      end
    end
  end
  * the band runs from midway between the last old input and the lowest split one to midway between the
  * highest split one and the first new input
  let band = found*((b + hi)/2 - (a + lo)/2)
  let count = found*(floor(band/grid + 0.5) + (band lt grid/2))
  let split_inputs = split_inputs + count
  let threshold_mv = 1e3*sgn*(lo + hi)/2
  let band_uv = 1e6*band
  if dir eq 0
    echo "rise_threshold_mv = $&threshold_mv"
    echo "rise_band_uv = $&band_uv"
    echo "rise_split_inputs = $&count"
  else
    echo "fall_threshold_mv = $&threshold_mv"
    echo "fall_band_uv = $&band_uv"
    echo "fall_split_inputs = $&count"
  end
  * the sweep past this threshold: decision 3 at steps past it, d = 10 nV times 10^(j/3), j = 0 to 15, and
  * at 2 mv, which moves the dac early; each step's shortfall is the charge (dacp - dacn over the cycle from
  * clkq's fall) that it withholds against the 2 mv decision, over that decision's settled level times the
  * period, so one full-scale cycle is 1. The sum node's differential voltage at clkq's rise, against the
  * threshold's, maps d onto the comparator's own input, on which the loop's density of decisions is read
  let thr = (lo + hi)/2
  let step = 0
  while step le nsweep
    let d = 1e-8*10^(step/3)
    if step eq nsweep
      let d = 2e-3
    end
    let vset = sgn*(thr + d)
    alter vtest dc = vset
    tran 10p $&tlong
    let dacd = v(dacp) - v(dacn)
    let sumd = v(sump) - v(sumn)
    meas tran supply find v(vdd) at=0.5n
    let half = supply/2
    meas tran tclk when v(clkq)=$&half fall=1 td=$&tfrom
    meas tran trise when v(clkq)=$&half rise=1 td=$&trfrom
    meas tran sdec find sumd at=$&trise
    let tend = tclk + period
    meas tran charge integ dacd from=$&tclk to=$&tend
    let tlevel = tend - 0.05e-9
    meas tran level find dacd at=$&tlevel
    let runs = runs + 1
    let dvec[step] = d
    let qvec[step] = sgn*charge
    let svec[step] = sgn*sdec
    let lvec[step] = sgn*level
    let step = step + 1
  end
  * shortfall against the 2 mv decision, and its square integrated over the sum node's input past the
  * threshold, from zero (taken at the first step's shortfall) to 2 mv
  let full = lvec[nsweep]*period
  let gain = (svec[nsweep] - svec[0])/(dvec[nsweep] - dvec[0])
  let sq = 0
  let uprev = 0
  let fprev = ((qvec[nsweep] - qvec[0])/full)^2
  let worst = 0
  let step = 0
  while step le nsweep
    let short = (qvec[nsweep] - qvec[step])/full
    let f = short^2
    let u = gain*dvec[step]
    let sq = sq + (u - uprev)*(f + fprev)/2
    let uprev = u
    let fprev = f
    let worst = worst + (short - worst)*(short gt worst)
    let step = step + 1
  end
  let sq_uv = 1e6*sq
  if dir eq 0
    let rise_sq_uv = sq_uv
    echo "rise_gain = $&gain"
    echo "rise_worst_shortfall = $&worst"
    echo "rise_shortfall_sq_uv = $&sq_uv"
  else
    let fall_sq_uv = sq_uv
    echo "fall_gain = $&gain"
    echo "fall_worst_shortfall = $&worst"
    echo "fall_shortfall_sq_uv = $&sq_uv"
  end
  let dir = dir + 1
end
let late_ns = 1e9*late
echo "split_inputs = $&split_inputs"
echo "late_ns = $&late_ns"
echo "out_of_order = $&out_of_order"
echo "runs = $&runs"
* the squared shortfalls for late_edges.py, which weighs them by the loop's density of reversing decisions
echo "rise_shortfall_sq_uv = $&rise_sq_uv" > late.txt
echo "fall_shortfall_sq_uv = $&fall_sq_uv" >> late.txt
.endc
.end
