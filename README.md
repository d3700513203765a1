# farloop

farloop is a second-order, single-bit, continuous-time sigma-delta modulator for the baseband of a Bluetooth Low Energy receiver on SKY130. It is clocked at 256 MHz and digitizes a 2 MHz channel (OSR 64) from a ±0.8 V differential full scale, set by an external reference pair centred on VDD/2, over 1.62 to 1.98 V and -40 to 85 C. Both integrators are active-RC on an inverter-based pseudo-differential OTA: each half is a four-by-four series-parallel matrix of lvt inverters, and an inverter-pair CMFB holds the output common mode at VDD/2 through a header and footer shared by both halves.

```
 vin --R_in--+--[OTA1, C1 bank]-- y1 --R_2--+--[OTA2, C2 bank]-- y2
             |                              |                     |
 DAC --R_dac-+                   y1 --R_s1--+--- summer --R_s2----+
  ^                     DAC /7 --R_0--------+        |
  |                                        StrongARM + SR latch (clk rise)
  +------------- retiming flip-flop (clk fall) <-----+-----> dout
```

The loop is a cascade of integrators with feedforward. A compensated resistive summer adds the two integrator outputs and a direct path from the DAC that compensates the half-cycle excess loop delay. The comparator decides on the rising clock edge and a flip-flop retimes the bit on the falling edge, so the NRZ DAC switches half a period after each decision; near a threshold a decision that ends close to the falling edge moves the DAC late, at most 1.04 ns after the edge at slow_cold, and never leaves the two DAC halves split; the charge that those late edges withhold, weighted by how often the running loop meets such decisions, takes the model's 64.50 dB to 64.04 dB at slow_cold (quant_late, rows dac_split and late_edges). Both integrating capacitors are 4-bit MIM banks on static pins, trimmed for RC spread.

## Results

The figures below come from the CI run (`.ci/run` with an empty HOME) on a fresh clone of commit 1d0c778 of 2026-12-24, which differs from this one only in documents and in signoff/pending. The run's `signoff run signoff/farloop.toml -j 8` met 17 of the 18 rows of the specification, the 8 rows of the project's own for power-down, reset and DAC skew, and 4 of 4 planted faults, and missed one row: the model's agreement with the transistors, 19.23% at slow_cold and 18.05% at fast_hot against 10%. That row stands in signoff/pending with its reason (below), so the configuration ends in SIGNOFF OPEN; the four other configurations ended in SIGNOFF PASS. Every leaf cell (OTA1, OTA2, both banks, both resistor arrays, the summer, the comparator, the retimer and the DAC switches) is simulated from its extracted layout in every bench, with the wire loads between blocks from the floorplan, and signoff names no part of the modulator as simulated from its schematic. The kit inverter that loads dout is the kit's drawn cell, extracted. The modulator transients run at reltol 1e-3 on KLU, the block benches at 1e-4 (note "Modulator transients at the default reltol"). The [datasheet](doc/datasheet.md) gives every row with its margin, the model's parameters, power by block, trim and offset.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| SNDR, -6 dBFS near 500 kHz, 2 MHz | at least 62 dB | 65.40 | 64.50 | 65.61 | model |
| SNDR at tt (stretch) | at least 66 dB | 65.40 | | | model |
| HD3, -6 dBFS near 500 kHz (stretch) | at most -70 dBc | -80.1 | -72.7 | -79.0 | model |
| bitstream mean error, +0.25 FS DC | at most 3% FS | 0.78 | 0 | 1.56 | transistors |
| -6 dBFS 1 MHz tone gain error | at most 0.5 dB | 0.007 | | | transistors |
| power, 1.8 V, 27 C | at most 2.4 mW | 1.88 | | | transistors |
| OTA1 DC gain, loaded | at least 28 dB | 30.95 | 30.77 | 29.01 | extracted |
| OTA1 unity-gain frequency, loaded | at least 300 MHz | 624 | 365 | 623 | extracted |
| OTA1 CMFB phase margin | at least 45 deg | 62.1 | 65.0 | 65.7 | extracted |
| first-integrator noise, 10 kHz to 2 MHz (.noise estimate) | at most 120 uVrms | 64.4 | 59.3 | 66.9 | extracted |
| OTA1 mismatch, gain and output common mode, 40 samples | at least 39 of 40 | | 40 of 40 | | extracted |
| first-integrator loop phase margin | at least 45 deg | 88.1 | 91.5 | 88.5 | extracted |
| second-integrator loop phase margin | at least 45 deg | 89.8 | 90.6 | 90.3 | extracted |
| OTA2 CMFB phase margin | at least 45 deg | 80.4 | 66.2 | 83.2 | extracted |
| start-up after a 1 us supply ramp | at most 1000 ns | 191 | 303 | 165 | transistors |
| quantizer errors on a ±5 mV pattern | 0 | 0 | 0 | 0 | extracted |
| model and transistors, first-integrator RMS swing | within 10% | 1.6 | 19.2 (missed, pending) | 18.1 (missed, pending) | model and transistors |

"Transistors" marks the modulator benches and "extracted" a block bench, both with every cell drawn and extracted. The stretch SNDR row at tt is missed by 0.60 dB, and stretch rows gate nothing. The modulator configuration (`signoff run signoff/modulator.toml`, in the same CI run) holds dc_mean on the same extracted cells: 0.78, 0 and 1.56% FS.

Against the CI run on 197e431, before the retimer's late-edge repair (note "DAC edges late after decisions near a threshold") and the move of the modulator transients to reltol 1e-3, the figures that moved by more than their noise are SNDR (65.85, 64.06 and 65.89 dB before; the model's transients keep 1e-4, so the retimer moved it), HD3 (-79.1, -73.9 and -75.8 dBc before), start-up at slow_cold (271 ns before; 267 ns in the CI run on d917022, before mod_start's longer steps), power (1.85 mW before; the references' rectified power reads higher at 1e-3) and the agreement (3.9, 10.2 and 7.1% before). At reltol 1e-4 on the present cells the agreement reads 16.29% at slow_cold and 18.04% at fast_hot, so the retimer's repair, not the step control, took fast_hot past its row. The agree bench hands the dc run to the model at cycle 32, while the transistors are still recovering from the clipped operating point; from that state the model takes the transistors' decisions for 16, 13 and 6 cycles at tt, slow_cold and fast_hot, then the patterns part, and the swing over the rest of the window follows whichever pattern each loop falls into. Three model attempts mended no corner (note "Model against transistors at slow_cold after the retimer repairs"). A shortened transistor record at slow_cold (256 + 2048 cycles, -6 dBFS at 625 kHz, no noise or jitter) gives 68.20 dB of SNDR on the present retimer against 61.21 dB before its late-edge repair (note "DAC edges late after decisions near a threshold").

Every row beside the same benches on the schematics of every cell (`signoff sim signoff/farloop.toml` on every bench but ota1_mc, `--corner tt,slow_cold,fast_hot --schematic`, on the working tree of commit 3f4d4c7 with the same floorplan loads). The benches are deterministic and seeded alike, so any difference comes from the layouts. dc_mean counts bits, one bit in its 256-cycle window being 0.78% FS.

| row | tt extracted | tt schematic | slow_cold extracted | slow_cold schematic | fast_hot extracted | fast_hot schematic |
|---|---|---|---|---|---|---|
| SNDR (dB) | 65.50 | 65.85 | 63.97 | 65.04 | 65.58 | 65.07 |
| HD3, stretch (dBc) | -77.6 | -79.6 | -74.5 | -76.5 | -76.4 | -75.7 |
| DC mean error (% FS) | 0.78 | 0.78 | 2.34 | 0.78 | 0.78 | 0 |
| OTA1 DC gain (dB) | 30.95 | 30.94 | 30.76 | 30.75 | 29.01 | 29.00 |
| OTA1 unity-gain frequency (MHz) | 629 | 665 | 368 | 406 | 626 | 668 |
| OTA1 CMFB phase margin (deg) | 63.8 | 67.9 | 66.4 | 65.9 | 67.4 | 70.8 |
| first-integrator noise (uVrms) | 64.4 | 64.4 | 59.4 | 59.4 | 66.9 | 66.9 |
| power (mW) | 1.84 | 1.76 | 0.62 | 0.56 | 3.34 | 3.25 |
| RMS swing, model against transistors (%) | 5.4 | 6.7 | 0.4 | 7.9 | 2.6 | 11.5 |
| tone gain error (dB) | 0.002 | 0.0005 | | 0.12 | | 0.001 |
| first-integrator loop phase margin (deg) | 88.2 | 87.6 | 92.2 | 91.1 | 88.6 | 88.1 |
| second-integrator loop phase margin (deg) | 90.1 | 88.4 | 93.4 | 90.2 | 90.4 | 88.8 |
| OTA2 CMFB phase margin (deg) | 83.0 | 88.4 | 68.8 | 62.6 | 85.1 | 89.1 |
| start-up (ns) | 162 | 144 | 165 | 146 | 169 | 132 |
| quantizer errors | 0 | 0 | 0 | 0 | 0 | 0 |
| summer direct path at fs/2 | 0.996 | 0.995 | 0.990 | 0.990 | 1.001 | 0.997 |
| R_in*C1 error with the code held (%) | +1.0 | -0.1 | -6.2 | -4.9 | +4.4 | +1.5 |
| R_2*C2 error with the code held (%) | +1.3 | -1.6 | -4.9 | -5.3 | +2.7 | +1.7 |

SNDR at slow_cold lost 1.1 dB to the layouts and keeps 2.0 dB over its row; the noise-free SQNR there fell from 66.8 to 65.9 dB. The loop at slow_cold is the slowest: the summer's extracted pole (4.59 ns against 4.38 on the schematic, note "Summer lag on its extraction") and the in-loop unity gains, 220 and 167 MHz against 255 and 211 on the schematics, add excess delay to a loop whose coefficients were derived with the schematic's lag. The budget now derives a1 = 2.46 and k0 = 1.36 for the extracted lag against the 2.38 and 1.28 that the summer is sized to. The lag moved by less than the 10% that would call for a new derivation, and the row holds, so the summer was left as sized. OTA1's unity-gain frequency falls by 5 to 9% and the integrators' in-loop unity gains by 12 to 21% (at tt 368 and 299 MHz against 421 and 369) with the wiring on the virtual grounds and outputs, and the bank codes differ because the schematic banks span 0.68 to 1.37 of nominal (note "Bank span moved up on extraction"), so the schematic trim picks one code higher. Start-up is 18 to 38 ns longer on the extraction and power 0.06 to 0.09 mW higher, most of it the retimer's clock wiring. The agreement row reads 11.5% at fast_hot on the schematics, above its 10% limit: the transistor run there is still recovering from its clipped start in the window where the model takes it up (note "DC mean moved by the recovery tail"). On the extraction it reads 2.6%, and that is the signed-off figure. Faster overload recovery (review row P5) is a change of the loop and is left for a later review.

The project's own rows from the same run:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| summer direct path against the first-integrator path at fs/2 | 0.9 to 1.1 | 0.996 | 0.990 | 1.001 |
| R_in*C1 error with the code chosen at 27 C | within 6.5% | +1.0 | -6.2 | +4.4 |
| R_2*C2 error with the code chosen at 27 C | within 6.5% | +1.3 | -5.0 | +2.7 |
| DAC skew (ps) | at most 10 | 1.1 | 8.5 | 8.15 |
| inputs near a threshold that split the DAC (quantizer configuration) | 0 | 0 | 0 | 0 |

R_in*C1 at slow_cold keeps 0.3% of margin. The trim picks codes 6, 1 and 13 for both banks at tt, slow_cold and fast_hot. By block at tt, with every cell extracted (`make power`, the mod_dc deck on a copy of the modulator with a 0 V source in each block's supply), the first integrator draws 0.542 mA, the second 0.290 mA, the comparator 0.037 mA and the retimer 0.126 mA, 0.995 mA and 1.79 mW from VDD in all, and the references 0.06 mW (rerun on commit 4cb524b's cells). The whole modulator takes 3.37 mW at fast_hot. The rows for power-down and reset are under Power-down and reset.

![integrator states and bitstream spectrum at tt](doc/plots/mod_tone_tt.png)

The plot is made by `doc/plots/plot_tone.py` from the waves of a `make mod_tone` run at tt, made before OTA1 was drawn (schematic). Its 512-sample spectrum shows the noise shaping, and is far too short for an SNDR figure.

| bench | time of one run at tt |
|---|---|
| mod_tone | 33.4 min |
| mod_start | 12.0 min |
| mod_dc | 17.1 min |
| mod_wake, mod_recover, mod_reset | 24.3, 27.1 and 14.7 min |
| mod_pd | 3.8 min |
| quant | 2.0 min |
| ota1_ac, ota1_cmfb, int1_loop, int1_noise, int2_loop, ota2_cmfb | 0.3 to 0.9 min each |
| summer_lag, trim | 0.1 min or less each |
| model | 16.9 min |
| agree | 34.1 min, with mod_dc |

These are the wall times of the runs at tt in the CI run above, read from the run folders' file times, each ngspice run on one thread with ten runs of the CI and two runs outside it (the shortened slow_cold records) on the 8 cores. They include bank trim and the post scripts. Alone, mod_dc at tt took 11.5 minutes at reltol 1e-3 before KLU, and 17.5 minutes at 1e-4 with one other run beside it.

## Loop model

SNDR is judged on a model of the loop in `model/` (numpy and numba), whose parameters come from block simulations at the same corner. The model bench runs ten block decks through signoff's header and netlist: the trim search, OTA1's AC bench, both OTAs' output current against differential input and output voltage (with their CMFBs working), both integrators' loop gains, the summer's weights and lag, the quantizer's loop delay, the comparator's offset and hysteresis, and the first integrator's .noise spectrum. It then steps the loop at 64 fixed sub-steps a clock period, with each OTA's measured curve, gain and in-loop unity-gain frequency, the held RC errors, the summer's weights and lag, the DAC delay, 2 ps rms of clock jitter and the first integrator's noise, over 65536 cycles with a -6 dBFS tone near 500 kHz (seed 1). The agree bench runs mod_dc on transistors and the model over the same 256 cycles and compares the first integrator's RMS swing. The budget's own loop simulation (`python3 -m budget`) is the same model with linear OTAs.

| target | what it runs |
|---|---|
| `make model` | the model bench at CORNER |
| `make agree` | the agreement bench at CORNER |
| `make agree_reset CORNER=...` | the same comparison from a start in reset on both sides (mod_reset against the model from zero state), outside CI |
| `make mod_long CORNER=...` | 64 + 8192 cycles on transistors (163 CPU-minutes at tt with every cell extracted in the last record, made at reltol 1e-4 on a faster machine) beside the model's noise-free run over the same cycles, outside CI |
| `make replay CORNER=...` | the first integrator on transistors driven by the model's bitstream, against the model's first integrator, outside CI |
| `make spread CORNER=...` | the spread of one 8192-cycle record's HD3 and SNDR in the model over 40 input offsets, outside CI |
| `make offset` | the model's untrimmed input-referred offset over 20 fixed-seed mismatch samples at tt, outside CI |

The long transistor runs agree with the model's SNDR within 2 dB in every record, as the datasheet details. With every leaf cell extracted (`make mod_long CORNER=tt`, 163 CPU-minutes) the transistors give 67.30 dB and -72.7 dBc of HD3 at tt against the model's 68.97 dB and -76.8 dBc over the same cycles. With OTA1 alone extracted they gave 68.84 against 67.11 dB at tt, 66.26 against 66.45 at slow_cold and 67.94 against 67.55 at fast_hot; slow_cold and fast_hot were not rerun with every cell extracted. These records are from before the DAC's four drivers were split for power-down; the reruns at tt and fast_hot after the split (design review E4) were started and stopped unfinished, because at 163 CPU-minutes each they did not fit beside the CI run, so the split's effect on the long records stands unmeasured, and no long record has been run since the retimer's master on q alone decides either. quant bounds the skew (1.1, 8.5 and 8.15 ps at tt, slow_cold and fast_hot now, against 0.6, 3.7 and 3.0 ps before the split). At the crossing ff, 1.62 V, 85 C (`make mod_long CORNER=ff_hot_low_supply`, every drawn cell extracted) the transistors give 67.67 dB and -71.6 dBc of HD3 against the model's 69.17 dB and -76.6 dBc. One 8192-cycle harmonic reading spreads from -83.2 to -71.8 dBc over 40 model records that differ only by microvolts of input offset, and a replay of the first integrator on transistors with the model's bitstream matches the model's first integrator within -93 dBc at 3f (note "Third harmonic at ff, 1.62 V, 85 C against the model"). A planted fault in the summer's direct-path attenuator (summer_attenuator_tenfold) takes the model's SNDR to 52.0 to 58.0 dB with the fault planted in the drawn summer, and the sndr row catches it at every corner.

## Quick start

The project needs ngspice 45, the SKY130 PDK under `PDK_ROOT`, Python 3.11 and the `signoff` command, the project's sign-off tool, which must be on the path. Set up the Python packages and run the modulator at the typical corner with

    make setup mod_tone

and run the tests with

    make test

`make BENCH CORNER=slow_cold` runs any other bench at another corner, and `make budget` prints the error budget and the values the cells are sized to. Every bench target first runs `make layout`, which draws every drawn cell into `build/gds/`, because the benches simulate their extractions.

## Sign-off

`signoff run signoff/farloop.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A row not yet met, and every part not built yet, stands in `signoff/pending` with its best figure and reason, and the run then ends in SIGNOFF OPEN. CI (`.ci/run`) installs what it uses, draws the layout, runs the tests and then `signoff run` on every configuration in `signoff/`.

| configuration | kind | what it judges |
|---|---|---|
| signoff/farloop.toml | models | every row of the specification on the modulator and its blocks, the project's own rows for power-down, reset and DAC skew, every leaf cell extracted, and the four planted circuit faults, each planted in the drawn view |
| signoff/ota1.toml | analog | the layouts of OTA1, both banks, both resistor arrays and the DAC switches: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, OTA1's gain row with every cell of its bench drawn, and a planted layout fault in OTA1 |
| signoff/ota2.toml | analog | the layouts of OTA2 and of the banks and resistor arrays that its bench holds, in the same checks, OTA2's CMFB row with every cell of its bench drawn, and a planted layout fault in OTA2 |
| signoff/quantizer.toml | analog | the comparator, the retimer and the DAC switches (and resistor1, which loads the DAC, and the summer, which drives the comparator in quant_late), in the same checks, quantizer_logic, the DAC skew, dac_split and late_edges (decisions that end near the falling edge) on their extractions, and a planted layout slip in the comparator |
| signoff/modulator.toml | analog | every leaf cell in the same checks, and dc_mean on the whole modulator with every leaf cell extracted |

All four analog configurations end in SIGNOFF PASS in the CI run above. OTA1's gain is 30.95, 30.77 and 29.01 dB and OTA2's CMFB phase margin 80.4, 66.2 and 83.2 degrees at tt, slow_cold and fast_hot, quantizer_logic counts no error at any corner, no input near a threshold splits the DAC (dac_split: the latest DAC crossing within 10 nV of a threshold is 0.20, 1.04 and 0.16 ns after clkq's falling edge in the quantizer configuration's quant_late runs; 1.43 ns at slow_cold before the retimer's late-edge repair), and the late DAC edges leave 64.04 dB of SNDR with the model at slow_cold (late_edges), and dc_mean reads 0.78, 0 and 1.56% FS. OTA2's bench holds OTA2 with its two bank2 capacitors at the trimmed code, the drawn R_2 array from y1 held at the common mode through 500 Ohm, and kit R_s2 loads, so the row does not depend on the first integrator's cells. The planted layout faults are a matrix string drawn with three gates in OTA1, OTA2 drawn with OTA1's sense capacitors, and a via left where inp's track crosses the comparator's grounded dummy gate, and LVS fails on each. The four circuit faults of the models configuration are planted in the drawn views (review row B2): the comparator's input pair on the other inputs and the retimer's slave gate on the other clock phase, each in both the schematic and the layout script so that LVS still matches (quantizer_logic fails at every corner: 39 errors, and 33, 21 and 33 errors at tt, slow_cold and fast_hot, where at slow_cold the row has no value because the bench finds no DAC crossing to time), the retimer's DAC drivers without their pd and rst gating, also in both views (pd_reference fails at every corner, 27.7 to 32.9 uA), and the summer's attenuator drawn ten times too long (sndr fails at every corner, 52.8 to 58.2 dB).

`.ci/run` on a fresh clone of commit 1d0c778 with an empty HOME took 5651 s (94.2 minutes) of wall time, with 494 minutes of user CPU, on the 8 cores of this machine, with two shortened transistor records at slow_cold running beside it for the whole run; that is under CI's 120 minutes and over the 45 minutes aimed at. The models configuration took 70.2 minutes for the rows and 19.3 for the faults with eight jobs, and the four analog configurations ran one after another beside it with two jobs (the modulator's 31.7 minutes, the quantizer's 36.3, the others about a minute each). The CI run before it, on bd55d7d, did not end within 120 minutes: on this machine the same benches take about twice the times recorded on 197e431 (3606 s then), so the trim search, the modulator transients' step control and solver, mod_start's steps and the jobs were changed (note "Modulator transients at the default reltol"). The longest transients first was not tried.

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 85 C | low |

## Blocks

Each leaf cell is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. The parents in `cells/top/` hold only wires and the wire loads between blocks (`cw_*`), taken from the floorplan. Every leaf cell is drawn, and its own wiring comes from its extraction.

| cell | contents | ports | drawn |
|---|---|---|---|
| ota1 | two 4x4 lvt inverter matrices, shared header and footer, inverter-pair CMFB with MIM compensation, power-down switches | inp inn outp outn pd vdd vss | yes |
| ota2 | as ota1 at half the widths | inp inn outp outn pd vdd vss | yes |
| bank1, bank2 | fixed MIM in two pieces plus 15 equal MIM units (2^k for bit k) behind transmission gates, 0.72 to 1.44 of nominal, a native reset switch from top to bot | top bot b0 b1 b2 b3 rst vdd vss | yes |
| summer | compensated divider of the two integrator outputs and the direct path, DAC attenuator | y1p y1n y2p y2n dacp dacn sump sumn vss | yes |
| comparator | StrongARM latch, SR NAND latch | inp inn clk q qb vdd vss | yes |
| retimer | clock buffer whose first stage is gated by pd, a falling-edge flip-flop on q whose slave drives both DAC halves from one sampled node and its complement (qb carries a matched load), a gated driver for each DAC switch | clkin q qb dpp dpn dnn dnp clk dout pd rst vdd vss | yes |
| resistor1 | R_in and R_dac of both sides, one interleaved array of 0.69 um bars | inp inn dacp dacn outp outn vss | yes |
| resistor2 | R_2 of both sides, one interleaved array of 0.69 um bars | inp inn outp outn vss | yes |
| dac | four lvt switches to vrefp and vrefn in one row, each on its own gate | dpp dpn dnn dnp vrefp vrefn outp outn vdd vss | yes |
| integrator1 | resistor1, bank1 pair, OTA1 | vinp vinn dacp dacn vgp vgn y1p y1n b0..b3 pd rst vdd vss | parent |
| integrator2 | resistor2, bank2 pair, OTA2 | y1p y1n y2p y2n b0..b3 pd rst vdd vss | parent |
| farloop | the whole modulator | vinp vinn vrefp vrefn clk b1_0..b1_3 b2_0..b2_3 pd rst dout vdd vss | parent |

| element | per side | set by |
|---|---|---|
| R_in, R_dac | 30 kOhm | noise split, full scale |
| C1 | 0.52 pF nominal | R_in C1 = T/g1, g1 = 0.25 |
| R_2 | 60 kOhm | OTA1 load |
| C2 | 0.20 pF nominal | R_2 C2 = T g1/g2, g2 = 0.08 |
| R_s1, R_s2, direct branch | 100, 76 and 101 kOhm | a1/g1 : a2/g2 : k0 = 9.46 : 12.45 : 1.28 |
| direct-path attenuator | 30 + 10 + 30 kOhm across dacp and dacn | divides the DAC swing by 7 per side |

## Power-down and reset

![pd and rst timing](doc/plots/modes_tt.png)

pd and rst are static 1.8 V CMOS inputs, high active. With pd high, both OTAs cut their footers, headers, CMFBs and VDD/2 dividers, the retimer's first clock stage (a NAND with pd's inverse) holds the quantizer's clock low so that the StrongARM rests in its precharge state, all four DAC switches are off and dout is low. When pd falls the OTAs start as from a supply ramp. With rst high the DAC switches are held off by the same gating, a native nfet across each side of each integrating capacitor (in the bank cell, from top to bot) empties it while the OTAs and the clock keep running, and only the input current flows through the switch. When rst falls the loop starts from zero state, as the loop model does.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| vdd current in pd, clock running, mean over 64 cycles | at most 10 uA | 0.23 | 0.10 | 8.28 | mod_pd |
| reference current in pd, both references | at most 1 uA | 1.7 pA | 2.9 pA | 3.4 pA | mod_pd |
| wake-up from pd's fall | at most 1000 ns | 76 | 72 | 41 | mod_wake |
| mean of 256 bits from the wake-up, +0.25 FS | within 3% FS | 0 | 0 | 0 | mod_wake |
| voltage across each bank after 8 cycles of rst, after 1.2 FS | at most 10 mV | 5.4 | 4.6 | 6.2 | mod_recover |
| mean of 256 bits from rst's fall, after 1.2 FS | within 3% FS | 0 | 0 | 0 | mod_recover |
| mean of 256 bits after 32 cycles from rst's fall (dc_mean from reset) | within 3% FS | 0 | 0 | 0 | mod_reset |
| DAC skew | at most 10 ps | 1.3 | 6.8 | 8.3 | quant |

The figures are from the CI run named under Results. The pd currents are means over cycles 32 to 96 of a run that starts in pd, with the clock running and a -6 dBFS 1 MHz tone at the input. At fast_hot most of the supply current is the subthreshold leakage of the OTAs' lvt headers (about 4.0 and 1.7 uA) and the retimer's own leakage (1.6 uA in the pd record on 9a19134's cells; the retimer's lvt keepers since add about 0.5 uA to mod_pd's 8.28 uA; mod_pd runs at reltol 1e-3 since commit d917022, and read 8.13 uA at 1e-4). Wake-up is read as mod_start reads start-up, from pd's fall until both OTAs' output common modes stay within 60 mV of mid-supply and both integrators inside their swing, and the 256 bits from that instant give the mean. mod_wake holds 384 cycles after the release, so a wake-up later than 127 cycles would leave the mean without its bits and fail that row. The reset rows read the voltage across each bank (virtual ground less output, each side) as rst falls after 8 cycles, following 256 cycles at 1.2 FS, and the 256-cycle means from rst's fall (after the overload) and from 32 cycles after it (from a start in reset). The benches that start from the operating point (mod_dc, mod_start and the agree bench's main comparison) are kept as they were.

With the DAC's gating left out of the retimer (fault dac_pd_gating_left_out, planted in both views of the retimer), one switch of each side stays on in pd and the references carry current through R_dac and R_in into the input source, which the pd_reference row catches at every corner. At reltol 1e-4 the slow_cold supply current read -0.05 uA, the leakage that the input source and the clock drive back into vdd through the off devices; at 1e-3 it reads 0.10 uA. `make pd_record` (run once on commit 9a19134's cells) gives the pd currents with the clock running and held low, at the three corners and at ff, 1.98 V, -40 C, where the lvt devices leak least and the clock's edges are fastest:

| pd, vdd current (uA), reference current (pA) | tt | slow_cold | fast_hot | ff, 1.98 V, -40 C |
|---|---|---|---|---|
| clock running (mod_pd) | 0.05, 7 | -0.05, 8 | 7.66, 5 | -0.02, 11 |
| clock held low (mod_pd_stopped) | 0.10, 4 | 0.00, 5 | 7.67, 7 | 0.03, 8 |
| quantizer alone, clock running (quant_modes) | 0.02 | 0.00 | 1.94 | 0.02 |

The running clock adds nothing measurable, because no node past the retimer's first gate moves (clk, q and qb ripple by at most 7 mV in pd). `make modes_plot` runs the transient of the picture above (mod_modes at tt: 0.035 uA in pd, 995 uA from VDD after the wake-up).

`benches/quant_modes.sp` holds the comparator, retimer and DAC alone through pd and then rst, with the clock running, and runs with the pd record. `benches/int_reset.sp` holds each integrator alone, each bank charged to about 0.4 V, through 8 cycles of rst (at most 6.6 mV left per side, extracted, at the three corners), and is in no configuration.

## OTA1 layout

![OTA1 layout](doc/plots/ota1_layout.png)

OTA1 with its CMFB is drawn by `layout/ota.py`, one klayout.db script for both OTAs with a table of their sizes, which `make layout` runs into `build/gds/ota1.gds`. The pictures of every drawn cell are made from the built GDS files by `doc/plots/plot_layout.py` (`make layout_plots`). The matrix sits at the left under the 1.6 pF compensation capacitor, then the power-down block, with the CMFB inverters and the two sense capacitors in the middle and the five resistors at the right. rz and the sense resistors' common end stand nearest the CMFB and are reached in met2, and met3 tracks along the bottom edge carry the outputs, vdd and vref to the resistors.

| item | value |
|---|---|
| size and area (bounding box) | 83.9 by 35.9 um, 3010 um² |
| wiring capacitance, whole cell | 415 fF |
| wiring capacitance, outp and outn | 35.36 and 36.02 fF (1.9% apart) |
| wiring capacitance, inp and inn | 26.1 and 26.8 fF |
| devices | 64 matrix devices, header and footer in 12 fingers, 8 CMFB devices, 7 power-down devices, 46 resistor bars (4 dummies), 3 MIM capacitors |

The figures are from `signoff run signoff/ota1.toml` and `make wiring`, which extracts the layout and prints each output's share. The two matrix halves are interleaved string by string in pairs (a a b b b b a a) in both the n row and the p row, so both halves share one centroid. Each string is one diffusion with four gates and no inner contact. Dummy gates stand at the row ends, and the header and footer are split between the two ends. The four CMFB inverters stand side by side in one orientation, and the sense resistors (400 kOhm) and the divider resistors (100 kOhm) are interleaved bar by bar. The n devices, the p devices, the CMFB and the resistors each sit inside their own taps. Ports are labelled on metal in the top cell, together with vctrl, which the benches probe.

In power-down an nfet pulls vctrl to vss, so the footer is off, and a pfet holds the header's gate (vhead, which follows vctrl through an lvt pass gate in operation) at vdd, so the header is off too. Two more pfets cut the CMFB's supply, on a well of its own, and the VDD/2 divider. No device is in series with the matrix, so no headroom is lost (header and footer drops at slow_cold 20.75 and 68.01 mV against 20.75 and 68.05 before, `ota1_ac`'s operating point), and the OTA's active current moves by under 0.5%. With the header off, the outputs cannot rise to vdd and push current through the summer, R_dac and R_in into the input source (note "OTA power-down leaves the header off").

Magic counts the met4 strap over each MIM capacitor's met3 plate in parallel with the capacitor, so the extracted compensation capacitor is about 4% larger than drawn. Each resistor bar also carries the model's end resistance, so the folded 400 kOhm sense resistors simulate about 3.6% high.

## OTA2 layout

![OTA2 layout](doc/plots/ota2_layout.png)

OTA2 is drawn by the same script from its own row of the size table (n 3.5 um, p 7 um, header and footer fingers of 5 um, sense MIM 3 by 3 um, compensation MIM 20 by 20 um), which `make layout` runs into `build/gds/ota2.gds`. Its resistors are those of OTA1 and set the outline, so both cells have the same bounding box. The compensation capacitor covers only part of the matrix.

| item | value |
|---|---|
| size and area (bounding box) | 83.9 by 35.9 um, 3010 um² |
| wiring capacitance, whole cell | 294 fF |
| wiring capacitance, outp and outn | 26.76 and 26.98 fF |
| wiring capacitance, inp and inn | 19.3 and 20.4 fF |
| wiring capacitance, vcms and vctrl | 9.2 and 19.7 fF |

The figures are from `signoff run signoff/ota2.toml` and `make wiring`. Every bench that holds OTA2 simulates this extraction. ota2_cmfb gives a CMFB phase margin of 82.9, 70.2 and 84.8 degrees at tt, slow_cold and fast_hot, against 89.3, 61.6 and 89.9 degrees on the schematic, and the second integrator's in-loop unity gain falls by 12 to 14% (note "OTA2 margins on its extraction").

## Bank layout

![bank1 layout](doc/plots/bank1_layout.png)

![bank2 layout](doc/plots/bank2_layout.png)

Both banks are drawn by `layout/bank.py` from one table of sizes. The 15 equal unit squares stand in two rows of eight columns on one met3 bottom plate, with the fixed part split into two equal pieces at the ends of the rows and a shorted dummy in the sixteenth place. Each bit's units fill adjacent columns, and its switch fingers (one n and one p finger per unit) sit in the switch row under them, with the bit inverters at the right end. The reset switch stands left of the plate, at its height, in its own thick-oxide island: bot enters the met3 plate's edge and top the left fixed piece's met4 plate. The taps run along both sides of the row and up its ends. Top plates are met4 and stay on top, the virtual-ground side.

| item | bank1 | bank2 |
|---|---|---|
| unit and fixed piece (capm, um) | 3.305 square, 10.75 by 7.61 | 2.015 square, 5.95 by 5.03 |
| size and area (bounding box) | 62.6 by 18.8 um, 1177 um² | 45.1 by 16.2 um, 732 um² |
| wiring capacitance, whole cell | 161 fF | 111 fF |

The sizes are set on the extracted banks, in which the plates' own coupling adds about 21 fF and 11 fF to the fixed parts and about 4% to each unit (note "Bank span moved up on extraction").

## Resistor arrays and DAC layout

![resistor1 layout](doc/plots/resistor1_layout.png) ![resistor2 layout](doc/plots/resistor2_layout.png) ![DAC layout](doc/plots/dac_layout.png)

R_in and R_dac of both sides are one array (`layout/resistor1.py`) of 16 bars 0.69 um wide, four to a resistor, in the order a b c d d c b a twice with a dummy at each end, so that every resistor has the same centroid and the same number of bar ends. R_dac's bars are 0.435 um shorter than R_in's. That takes 820 Ohm off R_dac, the share of the DAC switch, which also carries the summer attenuator's current, so the resistor and its loaded switch together equal R_in (note "DAC gain low by the switch drop"). R_2 (`layout/resistor2.py`) is eight of R_in's bars per side in a b b a order. The schematics list the bars in series as drawn, so a schematic and its extraction simulate alike. The DAC (`layout/dac.py`) is one row of its four switches, mirrored about its middle: xpp, xpn, xnn, xnp, each pfet in two fingers on one drain and in its own n-well ring, the two nfets in one substrate ring. Each switch's gate has its own met2 pin (dpp, dpn, dnn, dnp).

| cell | size (bounding box) | area | wiring capacitance | output nets |
|---|---|---|---|---|
| resistor1 | 18.1 by 21.1 um | 382 um² | 22.4 fF | outp 1.50, outn 1.48 fF |
| resistor2 | 18.1 by 21.1 um | 382 um² | 18.2 fF | outp 1.20, outn 1.19 fF |
| dac | 12.3 by 10.1 um | 124 um² | 24.2 fF | outp 3.34, outn 3.34 fF |

The figures are from `signoff run signoff/ota1.toml --only drc,lvs,pex` and `layout/wiring.py`. Each cell has no DRC error in the kit's KLayout deck or in Magic's full rules, and LVS matches. The resistor cells keep parasitics "c", as they hold no MOS.

## Summer, comparator and retimer layout

![summer layout](doc/plots/summer_layout.png)

![comparator layout](doc/plots/comparator_layout.png) ![retimer layout](doc/plots/retimer_layout.png)

The summer (`layout/summer.py`) is two mirrored halves about the direct-path attenuator. Each branch is its own array of four bars with its compensation MIM capacitor below it, the capacitors' met3 bottom plates sit on the driven side (y1, y2 and the attenuator's tap) and their met4 top plates on the sum node, and a met2 bus along the bottom of the arrays joins each half's sum node. The comparator (`layout/comparator.py`) is drawn as two mirror halves about its axis, from the clocked tail at the bottom through the input pair (two 4 um fingers a side, with a dummy column at each end), the cross-coupled pairs as single fingers with each side's first buffer beside them, to the SR latch at the top. The inputs and the outputs each cross the axis once, on two met2 tracks. The retimer (`layout/retimer.py`) is two rows mirrored about the vss rail: the upper holds half of the clock buffer and the flip-flop and DAC drivers on q, the lower the same for qb, so that the drivers of the two pfet switches (dpp, dnp) carry the same wiring, and so do those of the two nfet switches (dpn, dnn). Each row makes its own inverse of pd and its own enable from pd and rst, which run on met3 and met2 along the top of each row. The first clock stage is a NAND with pd's inverse, each DAC switch has a NAND (pfets) or NOR (nfets) driver of its own gated by the enable, dout is a NOR with pd, and a forcing pair sets the two master latches to opposite states in pd (notes "DAC drivers late and skewed once split for power-down" and "Retimer masters left to their power-up state in power-down").

| cell | size (bounding box) | area | wiring capacitance | nets |
|---|---|---|---|---|
| summer | 56.0 by 42.8 um | 2397 um² | 72.4 fF | sump 13.08, sumn 13.08 fF |
| comparator | 9.0 by 21.3 um | 191 um² | 43.0 fF | outl 3.57, outr 3.67, inp 1.85, inn 2.00 fF |
| retimer | 35.3 by 18.1 um | 639 um² | 186.7 fF | dpp 3.35, dnp 3.35, dpn 1.83, dnn 1.83, clk 16.83 fF |

The areas are from `signoff run signoff/quantizer.toml` and `signoff/modulator.toml`, the capacitances from `make wiring`. Each cell has no DRC error in the kit's KLayout deck or Magic's full rules, and LVS matches. Drawn with the schematic's sizes, the comparator and the retimer were both too slow once their wiring was extracted (0.92 ns of decision time at slow_cold against 0.6 ns allowed, and every DAC transition late at slow_cold), and both were redrawn and resized (notes "Comparator too slow once extracted" and "Retimer too slow once its wiring was extracted"). The extracted comparator has -1.17 mV of offset at tt (the model bench's comparator_offset deck), which follows from 0.1 fF of difference between the two crossing outputs' coupling. The summer's extracted sum nodes slow its common pole by about 5% against the schematic (note "Summer lag on its extraction").

## Floorplan

![core floorplan](doc/plots/floorplan.png)

The loads between blocks (`cw_*` in `cells/top/` and in the block benches that hold the same nets) come from a floorplan of the drawn blocks, `layout/floorplan.py`. It reads each block's outline and pins from its GDS, places the blocks as below, and takes each net's route as the shortest tree of horizontal and vertical runs joining its pins, at 0.1 fF/um. The loop runs left to right along the top row (resistor1, OTA1 with its two bank1 capacitors above it, resistor2, OTA2 with its two bank2 capacitors) and back along the bottom row (summer, comparator, retimer, DAC under resistor1); the comparator and the retimer are mirrored so that each takes its inputs on the side they come from. `make floorplan` prints the table and draws the picture (the blocks placed, without routes), a floorplan for the loads rather than a drawn core.

| net | route (um) | wire (fF) |
|---|---|---|
| vgp, vgn | 59, 83 | 5.9, 8.3 |
| y1p, y1n | 154, 140 | 15.4, 14.0 |
| vg2p, vg2n | 57, 78 | 5.7, 7.8 |
| y2p, y2n | 179, 118 | 17.9, 11.8 |
| dacp, dacn | 119, 119 | 11.9, 11.9 |
| sump, sumn | 31, 47 | 3.1, 4.7 |
| q, qb | 12, 20 | 1.2, 2.0 |
| clkq | 9 | 0.9 |
| dpp, dpn, dnn, dnp | 48, 42, 35, 34 | 4.8, 4.2, 3.5, 3.4 |

The twelve placed blocks (the ten leaf cells, with bank1 and bank2 twice each) cover 13953 um² of bounding boxes, and the floorplan's outline with a 5 um supply ring is 225.9 by 135.8 um, 30674 um². The power-down devices widened each OTA by 11.4 um and the retimer by 11.6 um, so the right half of the top row and the comparator and summer moved right by as much (27570 um² before). A test (`tests/test_floorplan.py`) checks every copy of these loads in `cells/top/` and the block benches against the floorplan of the drawn cells. The y routes are long because OTA1's and OTA2's outputs leave at the middle of their cells and each reaches its bank above, the next resistor array and the summer below. Against the estimates made before the floorplan (2 to 10 fF a net), the y routes carry about three times as much, the virtual grounds and the DAC nets up to 4 fF more, and clkq 9 fF less. Every row in the Results section is simulated with these loads.

## Bank trim

The bank bits are static pins. Every modulator bench first runs a trim search on replicas of R_in with bank1 and R_2 with bank2, in the same deck and the same mismatch sample, at 27 C. The replicas are one side of resistor1 and resistor2, so the search counts the drawn bars' ends. It sets each code by altering the bit pins' sources, keeps the code whose R*C is nearest its target, and holds it at the corner's temperature, as a trimmed part would. The benches print the codes, the residual at 27 C and the RC error at the corner's temperature. The 16 codes step by 4.8% of nominal, so the residual at 27 C is at most 2.4% above a bank factor of 1 and up to 3.3% at the low end of the range.

## Crossings

`make crossings` runs every block bench and every modulator bench of the models configuration once at the five crossings of process, supply, temperature and passives that the corners leave out (ss at 1.62 V and 85 C with R and C high, ff at 1.98 V and -40 C with R and C low, ff at 1.62 V and 85 C, ss at 1.62 V and -40 C with R and C low, ff at 1.98 V and 85 C with R and C high). It is not part of CI, and its last record is `crossings/results.txt`, written by the script on 2026-12-22 with every leaf cell drawn and extracted and the floorplan's loads (`JOBS=5 make crossings`, 26 minutes of wall time and 131 CPU-minutes, while the long tt run and the power run shared the machine). In that record every row holds at every crossing, and none is labelled "on the schematic". The closest are OTA1's gain, 28.59 dB at ff, 1.62 V, 85 C (28.58 dB in the previous record, with the summer, comparator and retimer on their schematics), the DC mean error, 1.56% FS at ss, 1.62 V, 85 C with R and C high (2.34% FS before), and the held RC errors, -3.8% and +4.2% at most. The start-up time is longest at ss, 1.62 V, 85 C with R and C high, 236 ns. Power is printed there too (3.33 mW at ff, 1.98 V, 85 C with R and C high), although its row is stated at 1.8 V and 27 C only, where it is met. The power-down and reset benches ran once at the same crossings on commit b48755d's cells (`BENCHES="mod_pd mod_wake mod_reset mod_recover" RESULTS=crossings/modes.txt JOBS=5 crossings/run`, record `crossings/modes.txt`, about 35 minutes of wall time beside other runs). Every one of their rows holds at every crossing: the pd supply current is largest at ff, 1.98 V, 85 C with R and C high (6.70 uA), the reference current at most 22 pA, the wake-up longest at ff, 1.62 V, 85 C (166 ns), the voltage left across a bank at most 6.7 mV (ss, 1.62 V, 85 C with R and C high), and the 256-cycle means at most one bit off (0.78% FS). The planted faults were not run at the crossings.

## Error budget

`python3 -m budget` derives the NRZ loop coefficients from the modified Z-transform with the measured loop delay, summer lag and in-loop unity-gain frequencies, splits the first integrator's noise, sets the minimum OTA gain from integrator leakage and reserves the jitter allowance. It reads the block figures in `budget/blocks/`, which `python3 -m budget.collect` regenerates from the block benches.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf subcircuits, and the parents in cells/top |
| layout | one layout script per drawn cell on shared primitives, and the wiring share of an extracted netlist |
| benches | ngspice decks, one per row group, and their post scripts |
| budget | the error budget |
| model | the loop model, its block runs and its two benches |
| long | the configuration of the runs outside CI (mod_long, offset) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet, the design review, and a note for each design failure met |
| tests | pytest tests, with the inputs they write in tests/cases |
