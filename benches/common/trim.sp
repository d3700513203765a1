* bank trim, run ahead of every modulator transient
* the code is chosen at 27 c and held at the corner's temperature, as the static pins of a real part are
* replicas of r_in with bank1 and r_2 with bank2; the banks' top plates are held at vcm as the virtual
* grounds are, so their junctions to ground carry no current, and cw_trim* repeat the parallel parasitics
* (ota miller, wiring) that the banks' fixed parts leave out
* each replica is one side of the drawn resistor cell, so the search counts its bar ends. The cell's
* other resistors sit between nodes at vcm and carry nothing
.param code1 = 6 code2 = 6
.param b1_0 = {code1 - 2*floor(code1/2)} b1_1 = {floor(code1/2) - 2*floor(code1/4)}
.param b1_2 = {floor(code1/4) - 2*floor(code1/8)} b1_3 = {floor(code1/8)}
.param b2_0 = {code2 - 2*floor(code2/2)} b2_1 = {floor(code2/2) - 2*floor(code2/4)}
.param b2_2 = {floor(code2/4) - 2*floor(code2/8)} b2_3 = {floor(code2/8)}

* static bit pins, tied to vdd or vss
eb1_0 b1_0 0 vdd 0 {b1_0}
eb1_1 b1_1 0 vdd 0 {b1_1}
eb1_2 b1_2 0 vdd 0 {b1_2}
eb1_3 b1_3 0 vdd 0 {b1_3}
eb2_0 b2_0 0 vdd 0 {b2_0}
eb2_1 b2_1 0 vdd 0 {b2_1}
eb2_2 b2_2 0 vdd 0 {b2_2}
eb2_3 b2_3 0 vdd 0 {b2_3}

* replicas
vtrim trim vcm dc 0 ac 1
xrtrim1 trim vcm vcm vcm tr1 vcm 0 resistor1
vmr1 tr1 vcm 0
xbtrim1 tc1 trim b1_0 b1_1 b1_2 b1_3 0 vdd 0 bank1
vmc1 tc1 vcm 0
cw_trim1 tc1 trim 15f
xrtrim2 trim vcm tr2 vcm 0 resistor2
vmr2 tr2 vcm 0
xbtrim2 tc2 trim b2_0 b2_1 b2_2 b2_3 0 vdd 0 bank2
vmc2 tc2 vcm 0
cw_trim2 tc2 trim 8f

* search: i_c/i_r = j*w*r*c, read at 10.2 MHz, the first integrator's target pole
* each code is set by altering the bit pins' gains, which needs no reset of the whole deck; the
* chosen codes then go back through the parameters, and that one reset restores the corner's temperature
.control
set num_threads=1
set err1 = 1
set err2 = 1
set code1 = 0
set code2 = 0
option temp=27
let code = 0
while code lt 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter @eb1_0[gain] = $&b0
  alter @eb1_1[gain] = $&b1
  alter @eb1_2[gain] = $&b2
  alter @eb1_3[gain] = $&b3
  alter @eb2_0[gain] = $&b0
  alter @eb2_1[gain] = $&b1
  alter @eb2_2[gain] = $&b2
  alter @eb2_3[gain] = $&b3
  ac lin 1 10.186meg 10.186meg
  let rc1 = imag(i(vmc1)/i(vmr1))/(2*pi*10.186e6)
  let rc2 = imag(i(vmc2)/i(vmr2))/(2*pi*10.186e6)
  let e1 = abs(rc1/15.625e-9 - 1)
  let e2 = abs(rc2/12.207e-9 - 1)
  if e1 lt $err1
    set err1 = $&e1
    set code1 = $&code
  end
  if e2 lt $err2
    set err2 = $&e2
    set code2 = $&code
  end
  let code = code + 1
end
alterparam code1 = $code1
alterparam code2 = $code2
reset
echo "trim1_code = $code1"
echo "trim2_code = $code2"
let trim1_residual_pct = 100*$err1
let trim2_residual_pct = 100*$err2
echo "trim1_residual_pct = $&trim1_residual_pct"
echo "trim2_residual_pct = $&trim2_residual_pct"

* the same codes at the corner's temperature
ac lin 1 10.186meg 10.186meg
let rc1 = imag(i(vmc1)/i(vmr1))/(2*pi*10.186e6)
let rc2 = imag(i(vmc2)/i(vmr2))/(2*pi*10.186e6)
let rc1_error_pct = 100*(rc1/15.625e-9 - 1)
let rc2_error_pct = 100*(rc2/12.207e-9 - 1)
echo "rc1_error_pct = $&rc1_error_pct"
echo "rc2_error_pct = $&rc2_error_pct"
.endc
