.subckt dac d db vrefp vrefn dacp dacn outp outn vdd vss
* the wells stay on vdd and vss, which gives both switches the same body bias because the references are centred on vdd/2

* switches to the references
xpp dacp db vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ lvt holds the on-resistance within 20% of the nfet's at every corner
xpn dacp db vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ about 480 ohm against 30 kohm and the attenuator
xnp dacn d vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches xpp
xnn dacn d vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ matches xpn

* r_dac, 30 kohm with the switch
* the switch also carries the summer attenuator's current, about 0.86 times the r_dac current, so it
* counts as 820 ohm in series and the resistor is shortened by that to keep the dac gain equal to r_in's
xrp dacp outp vss sky130_fd_pr__res_high_po w=1 l=88.53 $ 29.18 kohm
xrn dacn outn vss sky130_fd_pr__res_high_po w=1 l=88.53 $ matches xrp
.ends dac
