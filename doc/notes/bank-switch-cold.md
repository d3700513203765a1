# Bank switches too weak at slow_cold

## Failure
With regular-threshold nfet_01v8 in the bank's transmission gates, the trim bench at slow_cold (ss, 1.62 V, -40 C, schematic) chose its codes at 27 C and then read R_2*C2 10.4% low and R_in*C1 7.6% low at -40 C, against about 5.5% expected from the resistor's temperature coefficient and the trim step. The switches sit at the virtual ground, 0.81 V, where both devices of the gate have barely 0.1 to 0.2 V of overdrive at that corner, so the switched units were partly cut off at 10 MHz.

## Fix
The switch nfets are nfet_01v8_lvt of the same size. The trim bench then reads -5.8% (C1) and -4.9% (C2) at slow_cold and +4.7% and +3.5% at fast_hot, within the 6.5% that rows rc1_held and rc2_held allow for a code chosen at 27 C.
