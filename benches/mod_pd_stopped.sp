farloop in power-down, clock held low, -6 dbfs 1 mhz tone, 96 cycles
.param clock_swing = 0
.include benches/common/power_down.sp
.end
