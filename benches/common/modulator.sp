* farloop with its bench references and load, shared by the modulator benches
* the references and the input common mode follow vdd, so they ramp with it at start-up
* the modulator transients run at ngspice's default reltol of 1e-3, in place of the block benches' 1e-4,
* and on the klu solver, which takes the same steps to within a microvolt and a quarter less time:
* 60 ns of mod_dc take 25 s in place of 42, and mod_dc at tt and slow_cold gives the same bits, y1 within
* 0.4% rms, supply power within 0.2% and the references' rectified power up to 37% higher (note
* "Modulator transients at the default reltol")
.option reltol=1e-3 klu

ecm vcm 0 vdd 0 0.5
erp vrefp_e 0 vdd 0 {0.5 + 0.4/vdd}
vrp vrefp_e vrefp_s 0
rrp vrefp_s vrefp 20
erm vrefn_e 0 vdd 0 {0.5 - 0.4/vdd}
vrm vrefn_e vrefn_s 0
rrm vrefn_s vrefn 20

xdut vinp vinn vrefp vrefn clk b1_0 b1_1 b1_2 b1_3 b2_0 b2_1 b2_2 b2_3 pd rst dout vdd 0 farloop
xload dout 0 0 vdd vdd doutb sky130_fd_sc_hd__inv_1

.include benches/common/trim.sp

.control
save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd) v(vrefp_s) v(vrefn_s) i(vdd) i(vrp) i(vrm) v(xdut.vgp) v(xdut.vgn) v(xdut.xint2.vg2p) v(xdut.xint2.vg2n) v(xdut.sump) v(xdut.sumn) v(xdut.clkq)
.endc
