.subckt ota1 inp inn outp outn pd vdd vss

* half a, inp to outn
xman11 outn inp an11 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1.38 ms per side at slow_cold against 1.2 needed, four in series for gain
xman12 an11 inp an12 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman13 an12 inp an13 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman14 an13 inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman21 outn inp an21 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman22 an21 inp an22 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman23 an22 inp an23 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman24 an23 inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman31 outn inp an31 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman32 an31 inp an32 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman33 an32 inp an33 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman34 an33 inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman41 outn inp an41 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman42 an41 inp an42 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman43 an42 inp an43 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xman44 an43 inp vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmap11 outn inp ap11 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ p to n ratio puts the trip point at vdd/2 at tt
xmap12 ap11 inp ap12 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap13 ap12 inp ap13 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap14 ap13 inp vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap21 outn inp ap21 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap22 ap21 inp ap22 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap23 ap22 inp ap23 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap24 ap23 inp vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap31 outn inp ap31 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap32 ap31 inp ap32 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap33 ap32 inp ap33 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap34 ap33 inp vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap41 outn inp ap41 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap42 ap41 inp ap42 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap43 ap42 inp ap43 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmap44 ap43 inp vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

* half b, inn to outp
xmbn11 outp inn bn11 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as half a
xmbn12 bn11 inn bn12 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn13 bn12 inn bn13 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn14 bn13 inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn21 outp inn bn21 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn22 bn21 inn bn22 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn23 bn22 inn bn23 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn24 bn23 inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn31 outp inn bn31 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn32 bn31 inn bn32 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn33 bn32 inn bn33 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn34 bn33 inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn41 outp inn bn41 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn42 bn41 inn bn42 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn43 bn42 inn bn43 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbn44 bn43 inn vbot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbp11 outp inn bp11 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as half a
xmbp12 bp11 inn bp12 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp13 bp12 inn bp13 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp14 bp13 inn vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp21 outp inn bp21 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp22 bp21 inn bp22 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp23 bp22 inn bp23 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp24 bp23 inn vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp31 outp inn bp31 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp32 bp31 inn bp32 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp33 bp32 inn bp33 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp34 bp33 inn vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp41 outp inn bp41 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp42 bp41 inn bp42 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp43 bp42 inn bp43 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmbp44 bp43 inn vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

* shared header and footer, driven by the cmfb
xhead vtop vhead vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 20 mv drop at slow_cold
xfoot vbot vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 70 mv drop at slow_cold, where the cmfb holds its gate near 0.67 v

* output common-mode sense
xrsp outp vcms vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm, ten times the dc load so the gain loses under 1 db
xrsn outn vcms vss sky130_fd_pr__res_high_po w=0.35 l=400
xcsp outp vcms sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 ff, keeps the sense pole above the cm loop crossing
xcsn outn vcms sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* mid-supply reference
xrdh vdiv vref vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm each, 9 ua
xrdl vref vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* inverter pair into an inverter mirror, so their trip points cancel; p sides and well on vcmfb
xcrefn vctrl vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for matching and gain
xcrefp vctrl vref vcmfb vcmfb sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsenn mir vcms vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the reference inverter
xcsenp mir vcms vcmfb vcmfb sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmirn mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode-connected, matched to the output inverter
xcmirp mir mir vcmfb vcmfb sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoutn vctrl mir vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoutp vctrl mir vcmfb vcmfb sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole, with a zero against the output common-mode pole
xrz vctrl vz vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, phase lead at the common-mode crossing
xcc vz vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pf

* power-down: vctrl to vss turns the footer off and the header's gate goes to vdd, so no path through
* the matrix is left to the loads outside; the cmfb, on its own well, and the divider lose their supply
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, so small; one diffusion with xpdctl
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ every pfet switch at l=0.25, which leaks four decades less than 0.15 at fast_hot
xpdctl vctrl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds vctrl and cc at vss
xgate vctrl pdb vhead vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt to pass vctrl at slow_cold; 0.8 to 1.1 kohm puts the header gate's pole far above the cm crossing
xpdhead vhead pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the header gate at vdd against xgate's leakage
xpdcmfb vcmfb pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=4.64 as=5.8 pd=33.16 ps=41.45 $ 4 mv drop at slow_cold, 15 mv at fast_hot; the cmfb's trip points move together
xpddiv vdiv pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=4.64 as=3.48 pd=33.16 ps=24.87 $ 2 mv drop, so vref and the output common mode sit 1 mv low
.ends ota1
