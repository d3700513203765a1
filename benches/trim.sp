bank trim alone, codes and residual rc error at the corner
vdd vdd 0 {vdd}
ecm vcm 0 vdd 0 0.5
.include benches/common/trim.sp
.end
