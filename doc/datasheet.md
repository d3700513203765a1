# farloop datasheet

farloop is a second-order, single-bit, continuous-time sigma-delta modulator for the baseband of a Bluetooth Low Energy receiver on SKY130. It is clocked at 256 MHz and digitizes a 2 MHz channel (OSR 64) from a ±0.8 V differential full scale. The loop is a cascade of two active-RC integrators with feedforward into a passive summer, a StrongARM comparator with an SR latch, a half-cycle retiming flip-flop and a resistive NRZ DAC. Both integrators are built on inverter-based pseudo-differential OTAs, each half a four-by-four series-parallel matrix of lvt inverters with an inverter-pair CMFB. The integrating capacitors are 4-bit MIM banks on static pins, which are set once for RC spread.

Every figure below names its source. "Model" is the loop model in `model/`, whose parameters come from block simulations at the same corner. "Transistors" is the whole modulator in ngspice with every leaf cell from its extracted layout and the wire loads between blocks from the floorplan (see Layout). "Extracted" is a block bench whose cells are all drawn and extracted.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | input | common mode VDD/2, ±0.4 V per side at full scale | differential input, 30 kOhm per side into the first virtual ground |
| vrefp, vrefn | input | VDD/2 + 0.4 V and VDD/2 - 0.4 V | DAC references, full scale is vrefp - vrefn |
| clk | input | 0 to VDD, 256 MHz | the comparator decides on the rising edge, the DAC moves on the falling edge |
| b1_0 to b1_3, b2_0 to b2_3 | input, static | VDD or VSS | bank codes of the first and second integrating capacitors |
| pd | input, static | VDD or VSS | power-down, high active: both OTAs, their CMFBs and dividers off, the clock stopped at the retimer's first stage, all four DAC switches off, dout low |
| rst | input, static | VDD or VSS | reset, high active: each integrating capacitor shorted by its reset switch and the DAC switches held off, while the OTAs and the clock keep running |
| dout | output | 0 to VDD | bitstream, high for +1, changes about 0.2 ns after the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for every block |

## Operating conditions

| item | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 256 MHz, 2 ps rms white jitter allowed, edges of about 50 ps |
| references | 0.8 V apart, centred on VDD/2, about 20 Ohm source resistance each |
| input | ±0.8 V differential peak full scale, common mode VDD/2, 100 Ohm source per side |
| dout load | one sky130_fd_sc_hd__inv_1 |
| bank codes | chosen once at 27 C, see Trim |

The benches drive the clock from 50 Ohm with 50 ps edges, each input through 100 Ohm, and each reference through 20 Ohm.

## Performance

| row | limit | unit | tt | slow_cold | fast_hot | source | worst margin |
|---|---|---|---|---|---|---|---|
| sndr | at least 62 | dB | 65.4 | 64.5 | 65.61 | model | +2.5 (slow_cold) |
| sndr_typical_stretch (stretch) | at least 66 | dB | 65.4 |  |  | model | -0.604 (tt) |
| hd3_stretch (stretch) | at most -70 | dBc | -80.15 | -72.7 | -79.01 | model | +2.7 (slow_cold) |
| dc_mean | at most 3 | % FS | 0.7812 | 0 | 1.562 | transistors | +1.44 (fast_hot) |
| ota1_gain | at least 28 | dB | 30.95 | 30.77 | 29.01 | extracted | +1.01 (fast_hot) |
| ota1_gbw | at least 300 | MHz | 624.4 | 365.5 | 622.7 | extracted | +65.5 (slow_cold) |
| ota1_cmfb_pm | at least 45 | deg | 62.08 | 64.99 | 65.7 | extracted | +17.1 (tt) |
| int1_noise | at most 120 | uVrms | 64.42 | 59.35 | 66.87 | extracted, .noise estimate | +53.1 (fast_hot) |
| ota1_mismatch | at least 0.975 |  |  | 1 |  | extracted | +0.025 (slow_cold) |
| power | at most 2.4 | mW | 1.879 |  |  | transistors | +0.521 (tt) |
| agreement | at most 10 | % | 1.587 | 19.23 | 18.05 | model and transistors | -9.23 (slow_cold) |
| tone_typical | at most 0.5 | dB | 0.007076 |  |  | transistors | +0.493 (tt) |
| int1_loop_pm | at least 45 | deg | 88.09 | 91.54 | 88.52 | extracted | +43.1 (tt) |
| int2_loop_pm | at least 45 | deg | 89.83 | 90.57 | 90.29 | extracted | +44.8 (tt) |
| ota2_cmfb_pm | at least 45 | deg | 80.4 | 66.22 | 83.2 | extracted | +21.2 (slow_cold) |
| startup | at most 1000 | ns | 191.1 | 302.7 | 165.5 | transistors | +697 (slow_cold) |
| quantizer_logic | at most 0 | cycles | 0 | 0 | 0 | extracted | +0 (tt) |

The table is written by `python3 doc/rows.py` from the `values.csv` of the `signoff run signoff/farloop.toml -j 8` in the CI run on a fresh clone of commit 1d0c778 (2026-12-24), with every leaf cell extracted; this datasheet's commit differs from it in documents and in signoff/pending. The run missed one row, the agreement, at slow_cold (19.23%) and fast_hot (18.05%) against 10%, negative margins in the table; the row stands in signoff/pending with its reason (below, and note "Model against transistors at slow_cold after the retimer repairs"). The plots below come from earlier runs, each named on its plot, before pd and rst. The margin is taken at the worst corner, and a negative margin marks a missed row. The stretch rows gate nothing. SNDR at tt misses the 66 dB stretch by 0.60 dB. Quantization with the loop as measured (94 uVrms in the error budget, `python3 -m budget`), clock jitter (79 uVrms) and the first integrator's noise (64 uVrms) already add up to 139 uVrms of the 142 uVrms that 66 dB allows at -6 dBFS. The mismatch row counts 40 fixed-seed samples at slow_cold, every one of which keeps OTA1's gain and output common mode. The rows for power-down, reset and DAC skew are under Power-down and reset.

## Loop model

The model steps the loop's state equations at 64 fixed sub-steps a clock period in numba, splitting the sub-step at each DAC edge. Each integrator has a virtual-ground node and an output node. Its OTA drives the output with the current of a table measured at the corner (differential output current against differential input and output voltage, with the CMFB working), whose loaded DC gain and in-loop unity-gain frequency are set to the measured ones through the load conductance and capacitance. The loads to the second virtual ground and to the sum node carry their own currents. R_in*C1 and R_2*C2 take the error of the code chosen at 27 C and held at the corner. The summer passes each branch with its measured weight, through a zero of its own and the sum node's common pole. The comparator decides with its measured offset and hysteresis, and the DAC moves by the measured loop delay plus 2 ps rms of white jitter. First-integrator thermal and flicker noise is added at the input, shaped to the .noise spectrum of the first integrator. Noise and jitter are seeded (seed 1).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| SNDR, noise and jitter on (dB) | 65.40 | 64.50 | 65.61 |
| SQNR, noise and jitter off (dB) | 68.48 | 66.07 | 68.63 |
| HD3, noise and jitter on (dBc) | -80.1 | -72.7 | -79.0 |
| y1 peak, differential (mV) | 287 | 386 | 249 |
| y2 peak, differential (mV) | 210 | 275 | 183 |
| OTA1 gm / go (mS / uS) | 2.54 / 45.2 | 1.38 / 15.4 | 2.99 / 76.5 |
| OTA1 input / fitted load capacitance (fF) | 745 / 152 | 621 / 179 | 783 / 128 |
| OTA2 gm / go (mS / uS) | 1.20 / 22.4 | 0.64 / 8.3 | 1.45 / 37.5 |
| C1 / C2 at the held code (fF) | 526 / 206 | 489 / 193 | 544 / 209 |
| summer weights y1 / y2 / direct | 0.306 / 0.401 / 0.0413 | 0.306 / 0.401 / 0.0417 | 0.306 / 0.401 / 0.0411 |
| summer pole tau' (ns) | 4.65 | 4.59 | 4.71 |
| DAC delay after the rising edge (ns) | 2.14 | 2.24 | 2.10 |
| comparator offset / hysteresis (mV) | -1.16 / 0.28 | -0.27 / 0.10 | -2.57 / 0.14 |
| input-referred noise, 10 kHz to 2 MHz (uVrms) | 64.3 | 59.2 | 66.7 |

The figures are from the model bench of the same signoff run, over 65536 cycles after 1024 cycles of settling with a -6 dBFS tone at 503.9 kHz (bin 129). The bench prints every parameter it used, and writes them to `parameters.json` in its run folder. It runs its ten block decks in about 11 CPU-minutes a corner on the extracted cells (the comparator's offset search about 5 of them), and the loop itself at about 4000 to 5000 cycles a second, against about 0.3 cycle a second for the transistor modulator (mod_tone, 640 cycles in 33.4 minutes at tt, with up to eleven other runs on the 8 cores), in the CI run. The comparator's offset is that of its extraction (note "Comparator too slow once extracted"); it sits behind both integrators, so the loop divides it by their gain.

![model output spectra](plots/model_spectra.png)

![SNDR against input level](plots/model_level.png)

At tt the model peaks at 68.2 dB SNDR at -5.0 dBFS. SNDR reaches 0 dB at -71.0 dBFS, so the dynamic range is 71.0 dB, and the loop overloads (SNDR 6 dB under its peak) at -1.7 dBFS. Each point is a model run of 16384 cycles at 531.25 kHz with noise and jitter, made by `doc/plots/plot_level.py` from the tt parameters of the CI run on commit 197e431 (before the retimer's late-edge repair). The spectra are drawn by `doc/plots/plot_spectra.py` from the same run.

## Model against transistors

`make mod_long CORNER=...` simulates the transistor modulator for 64 + 8192 cycles with a -6 dBFS tone at 531.25 kHz (bin 17), and the model over the same cycles and tone with noise and jitter off. The transistor runs were made once at each corner with OTA1 extracted (about 70 CPU-minutes each), and again at tt with every leaf cell extracted (163 CPU-minutes). Neither side has device noise or jitter, so the comparison is of quantization and distortion alone.

| corner | SNDR, transistors (dB) | SNDR, model (dB) | difference (dB) | HD3, transistors (dBc) | HD3, model (dBc) |
|---|---|---|---|---|---|
| tt, OTA1 extracted | 68.84 | 67.11 | -1.73 | -74.6 | -70.3 |
| tt, every leaf cell extracted | 67.30 | 68.97 | +1.67 | -72.7 | -76.8 |
| slow_cold, OTA1 extracted | 66.26 | 66.45 | +0.19 | -71.8 | -77.1 |
| fast_hot, OTA1 extracted | 67.94 | 67.55 | -0.39 | -71.7 | -72.3 |
| ff, 1.62 V, 85 C, loop filter and DAC extracted | 67.67 | 69.17 | +1.50 | -71.6 | -76.6 |

SNDR agrees within 2 dB in every record. With OTA1 alone extracted the model was the lower of the two at tt; with every cell extracted the transistors give 1.5 dB less SNDR and 1.9 dB more HD3 than before at tt, and the model 1.9 dB more SNDR and 6.5 dB less HD3, so the two have swapped places within the same 2 dB. The transistor run's HD3 of -72.7 dBc is a single 8192-cycle reading, whose scatter is described below. The HD3 figures of one 8192-cycle record scatter by several dB. In-band quantization noise at about -68 dBc spreads over 64 bins, so the five bins of the third harmonic hold about -79 dBc of noise, within a few dB of the harmonic itself. The model's HD3 row is therefore taken over 65536 cycles, where the same five bins hold about 9 dB less noise. The transistor figures are from `signoff sim long/farloop_long.toml mod_long --corner tt,slow_cold,fast_hot` with OTA1 alone extracted, and the model's from the model bench of the signoff run of that time. The tt row with every leaf cell extracted is from `make mod_long CORNER=tt` (`signoff sim long/farloop_long.toml mod_long model --corner tt`) on the working tree that was committed as 9ff1af8, with the floorplan's loads and the kit inverter on dout from its schematic; its model figures are the model bench's noise-free run over the same cycles in that command, and the picture below is drawn by `doc/plots/plot_swings.py` from its waves. The crossing's row is from `signoff sim long/farloop_long.toml mod_long model --corner ff_hot_low_supply` with OTA1, OTA2, both banks, both resistor arrays and the DAC extracted. There the model's own 8192-cycle readings spread from -83.2 to -71.8 dBc of HD3 (median -75.8) and from 66.0 to 70.9 dB of SNDR over 40 records that differ only by input offsets of 0 to 39 uV (`make spread CORNER=ff_hot_low_supply`), so the transistors' -71.6 dBc lies 0.2 dB above the greatest of those readings, at the edge of the spread rather than 5 dB beyond the model as the single comparison suggests. A replay of the first integrator on transistors with the model's bitstream matches the model's first integrator within -93 dBc at 3f (`make replay CORNER=ff_hot_low_supply`, note "Third harmonic at ff, 1.62 V, 85 C against the model").

The agreement row compares the first integrator's differential RMS swing over the mod_dc run (+0.25 FS, cycles 32 to 288, the same trim). Transistors and model give 103.1 and 104.8 mV at tt (1.6%), 134.5 and 160.3 mV at slow_cold (19.2%) and 147.1 and 120.5 mV at fast_hot (18.1%), in the CI run named under Performance, so the row is missed at slow_cold and fast_hot and stands in signoff/pending. The transistor run starts from its operating point with both integrators at the rails and is still ringing out of it at cycle 32, so the model takes up the run there, from the node voltages and the DAC bit of the same waves; at cycle 32, y1 holds -539, -335 and -770 mV at tt, slow_cold and fast_hot. From that state the model takes the transistors' decisions for 16, 13 and 6 cycles, then the two patterns part, and the swing over the rest of the window follows whichever pattern each loop falls into (note "Model against transistors at slow_cold after the retimer repairs"). `make agree_reset` makes the same comparison from a start in reset on both sides, outside CI; on the cells of commit a027ef0 it gave 2.0% at slow_cold.

![integrator swings of the long transistor run](plots/long_swings_tt.png)

## OTA1

![OTA1 loaded gain and phase, extracted](plots/ota1_bode.png)

OTA1 is loaded by its integrating capacitor at the trimmed code, R_2, R_s1 and its own CMFB sense resistors, with R_in and R_dac at its inputs. Its DC gain is 30.95, 30.77 and 29.01 dB and its unity-gain frequency 624, 365 and 623 MHz at tt, slow_cold and fast_hot, from the extracted layout (ota1_ac). Inside the first integrator its loop has 368, 220 and 440 MHz of unity gain with 88, 92 and 89 degrees of phase margin (int1_loop), and its CMFB 62, 65 and 66 degrees (ota1_cmfb). The plot is made by `doc/plots/plot_bode.py` from the ota1_ac runs of the CI run named under Performance.

## Power

| block | current at 1.8 V, 27 C (mA) |
|---|---|
| integrator1: OTA1 with its CMFB, bank1 switches | 0.542 |
| integrator2: OTA2 with its CMFB, bank2 switches | 0.290 |
| comparator with its SR latch | 0.037 |
| retimer: clock buffer, flip-flops, DAC drivers | 0.126 |
| DAC switches (their current flows from the references) | 0.000 |
| whole modulator, from VDD | 0.995 (1.792 mW) |
| references | 0.060 mW |

Each block's current is read from its own 0 V source in the supply of a copy of the modulator (`make power`: `benches/supply_split.py` writes the copy, and `signoff sim long/farloop_long.toml mod_power --corner tt` runs the mod_dc deck on it with every leaf cell extracted, 6.6 CPU-minutes). The summer has no supply. The block currents add up to the supply's within 0.3 uA. The split was rerun on commit 4cb524b's cells, where only the retimer's master on q decides (0.124 mA for the retimer before). The whole modulator takes 1.86 mW at tt in the CI run named under Performance, references included (row power at 2.4 mW), against 1.84 mW before pd and rst, because the retimer's four gated DAC drivers and its pd gating draw 10 uA more than the two drivers they replace (0.114 mA before). The retimer draws more than the comparator because it drives the clock, with its extracted wiring, at 256 MHz on every cycle (note "Retimer too slow once its wiring was extracted").

## Power-down and reset

| mode | pins | what the cells do |
|---|---|---|
| operation | pd low, rst low | the loop runs |
| power-down | pd high | both OTAs, their CMFBs and VDD/2 dividers off, the quantizer's clock held low at the retimer's first stage, all four DAC switches off, dout low |
| reset | rst high, pd low | each integrating capacitor shorted by its reset switch, the DAC switches off, the OTAs and the clock running |

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| vdd current in power-down, clock running (uA) | at most 10 | 0.23 | 0.10 | 8.28 | mod_pd |
| reference current in power-down (pA) | at most 1 uA | 1.7 | 2.9 | 3.4 | mod_pd |
| wake-up from pd's fall (ns) | at most 1000 | 76 | 72 | 41 | mod_wake |
| 256-bit mean error from the wake-up, +0.25 FS (% FS) | at most 3 | 0 | 0 | 0 | mod_wake |
| voltage across a bank after 8 cycles of rst, after 1.2 FS (mV) | at most 10 | 5.4 | 4.6 | 6.2 | mod_recover |
| 256-bit mean error from rst's fall, after 1.2 FS (% FS) | at most 3 | 0 | 0 | 0 | mod_recover |
| 256-bit mean error after 32 cycles from rst's fall (% FS) | at most 3 | 0 | 0 | 0 | mod_reset |
| DAC skew (ps) | at most 10 | 1.3 | 6.8 | 8.3 | quant |
| inputs near a threshold that split the DAC, quantizer configuration | 0 | 0 | 0 | 0 | quant_late |
| SNDR of the model with the late DAC edges of decisions near a threshold (dB), quantizer configuration | at least 62 | 65.40 | 64.04 | 65.61 | quant_late |

These are rows of the project's own in `signoff/farloop.toml`, from the CI run named under Performance, with every leaf cell extracted. The DAC skew is from the models configuration's quant bench and the two quantizer-configuration rows from the quantizer configuration of the same CI run. The power-down currents are means over 64 cycles of a run that starts in power-down with the clock running and a -6 dBFS tone at the input. At fast_hot most of the supply current is the subthreshold leakage of the two OTAs' lvt headers, which reaches the input source through the summer and the input resistors, and the retimer's own leakage. pd and rst take effect at once. Wake-up needs no cycle count from the link layer beyond the 1 us row: the loop's first 256 bits after it already average to the input. Reset needs 8 cycles, and the loop then starts from zero state.

![pd and rst timing](plots/modes_tt.png)

The picture is one transient at tt (`make modes_plot`): 32 cycles in power-down, the wake-up, and 8 cycles of reset at 0.88 us, with a +0.25 FS input.

## Trim

The bank bits are static. The code of each bank is chosen at 27 C as the one whose R*C is nearest its target (15.625 ns for R_in*C1, 12.207 ns for R_2*C2) and is held over temperature. The 16 codes span 0.72 to 1.44 of the nominal capacitor in steps of 4.8% of nominal.

| corner | code | R_in*C1 residual at 27 C | R_in*C1 error at the corner | R_2*C2 residual at 27 C | R_2*C2 error at the corner |
|---|---|---|---|---|---|
| tt | 6 | 1.00% | +1.00% | 1.27% | +1.27% |
| slow_cold | 1 | 3.11% | -6.22% | 2.24% | -4.98% |
| fast_hot | 13 | 1.19% | +4.39% | 0.45% | +2.71% |

The figures are from the trim bench of the same signoff run. The residual at 27 C is what the code leaves, and the error at the corner adds the resistors' drift with temperature, because the code is held. The model takes the error at the corner.

## Offset

There is no offset trim, so the offset is reported untrimmed. `make offset` runs the model bench's block decks for each of signoff's 20 fixed-seed mismatch samples at tt, so that each OTA and the comparator carry the sample's offset, and reads the input-referred offset from the model's bitstream mean over 65536 cycles with no input (noise and jitter off).

| offset | mean | sigma | least | greatest |
|---|---|---|---|---|
| input-referred, whole modulator (mV, differential) | +0.25 | 1.90 | -3.59 | +3.34 |
| OTA1, at its input (mV) | +0.13 | 0.95 | -1.78 | +1.69 |
| OTA2, at its input (mV) | -0.08 | 1.64 | -2.58 | +3.21 |
| comparator, at the sum node (mV) | -0.97 | 12.9 | -23.0 | +26.6 |

Both input resistors load the first virtual ground, so OTA1's offset appears twice over at the input, and it sets nearly all of the modulator's offset. The offsets of OTA2 and the comparator are divided by the gain ahead of them. The worst sample, 3.6 mV, is 0.45% of full scale. The figures are from `signoff sim long/farloop_long.toml offset --corner tt --samples 20`, samples 1 to 20, on the working tree of commit 1f81c1d, when OTA1 alone was extracted and every other cell was simulated from its schematic (the comparator with its earlier, smaller input pair). It has not been rerun with the cells extracted.

## Noise

The first integrator's input-referred noise from 10 kHz to 2 MHz is an estimate from a .noise analysis with the DAC held static, because ngspice has no periodic noise analysis and its devices are silent in transient. It is 64.4, 59.4 and 66.9 uVrms at tt, slow_cold and fast_hot with every cell extracted (int1_noise in the CI run, row 120 uVrms), integrated at 200 points a decade. The input and DAC resistors give most of it (the split printed by `python3 -m budget`). The model adds this noise, thermal and flicker together, at its input, shaped to the same spectrum from 1 kHz to 1 GHz.

## Layout

Every leaf cell is drawn, each by a short klayout.db script in `layout/` on one module of shared primitives, and each has no DRC error in the kit's KLayout deck or Magic's full rules and matches its schematic in LVS. Their extractions replace the schematics in every bench.

| cell | script | area (bounding box, um²) | wiring capacitance (fF) |
|---|---|---|---|
| ota1 | layout/ota.py | 2602 | 372 |
| ota2 | layout/ota.py | 2602 | 251 |
| bank1 | layout/bank.py | 1114 | 157 |
| bank2 | layout/bank.py | 677 | 106 |
| resistor1 | layout/resistor1.py | 382 | 22 |
| resistor2 | layout/resistor2.py | 382 | 18 |
| summer | layout/summer.py | 2397 | 72 |
| comparator | layout/comparator.py | 191 | 43 |
| retimer | layout/retimer.py | 639 | 187 |
| dac | layout/dac.py | 124 | 25 |

The areas are from `signoff run signoff/modulator.toml`, and the wiring capacitances from `make wiring` and the extractions of the same cells. The core's area is estimated by a floorplan of the drawn blocks (`layout/floorplan.py`, `make floorplan`): the twelve placed blocks (bank1 and bank2 twice each) cover 12693 um², and the outline with a 5 um supply ring is 203.0 by 135.8 um, 27570 um². The loads between blocks in every bench are that floorplan's routes at 0.1 fF/um. The core is not drawn as one cell. The pictures are made by `doc/plots/plot_layout.py` (`make layout_plots` and `make floorplan`).

![core floorplan](plots/floorplan.png)

![OTA1 layout](plots/ota1_layout.png)

![OTA2 layout](plots/ota2_layout.png)

![bank1 layout](plots/bank1_layout.png)

![bank2 layout](plots/bank2_layout.png)

![summer layout](plots/summer_layout.png)

![resistor1 layout](plots/resistor1_layout.png) ![resistor2 layout](plots/resistor2_layout.png) ![DAC layout](plots/dac_layout.png) ![comparator layout](plots/comparator_layout.png) ![retimer layout](plots/retimer_layout.png)
