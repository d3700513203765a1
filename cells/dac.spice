.subckt dac dpp dpn dnn dnp vrefp vrefn outp outn vdd vss
* the wells stay on vdd and vss, which gives both switches the same body bias because the references are centred on vdd/2
* one row, mirrored about its middle: xpp, xpn, xnn, xnp

* switches to the references
xpp1 outp dpp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ lvt holds the on-resistance within 20% of the nfet's at every corner, two fingers on one drain
xpp2 outp dpp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xpn outp dpn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ about 480 ohm against 30 kohm and the attenuator
xnn outn dnn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ matches xpn
xnp1 outn dnp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ matches xpp
xnp2 outn dnp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
.ends dac
