ota1 output current against differential input and output, cmfb working
.include benches/common/ota_curve.sp

xdut inp inn outp outn 0 vdd 0 ota1

.end
