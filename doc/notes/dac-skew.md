# DAC rise and fall delays unequal

## Failure
With the flip-flop's slave nodes cross-coupled and the d and db drivers at a p to n ratio of 2.5, the quant bench gave dac_skew_ps = 15.2 at slow_cold and 13.9 at tt (schematic), against the 10 ps allowed at slow_cold. Two effects add up. At slow_cold the rising slave node crossed mid-supply 36 ps after the falling one, because its transmission gate passes a high level mainly through the weaker pfet, and the cross-coupling cut this to 5.6 ps at d and db. The nfet DAC switch then took 69 ps from its gate's crossing to its output's, against 60 ps for the pfet switch. In every transition the DAC output that falls therefore lagged the one that rises.

## Fix
The d and db drivers are 2 um nfet and 7.5 um pfet, a ratio of 3.75, so that the rising gate edge arrives early enough to cancel the later turn-on of the nfet switch. The slave transmission gate's pfet was 3 um (6 um, with a 3 um nfet, since the retimer was drawn; note "Retimer too slow once its wiring was extracted"), and weak cross-coupled inverters at the slave nodes and at d and db pull the crossings together. The quant bench gives dac_skew_ps = 2.9 at tt, 2.5 at slow_cold and 1.6 at fast_hot. At the ss, 1.62 V, 85 C crossing it reads 12.5 ps. Because the two flip-flop paths are identical, up and down transitions have the same differential crossing time, and the skew only shows as a short common-mode step at the integrator's virtual grounds.
