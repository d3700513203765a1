farloop in power-down, clock running, -6 dbfs 1 mhz tone, 96 cycles
.param clock_swing = 1
.include benches/common/power_down.sp
.end
