Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and worked from the requirements and the plan alone. Each finding below names the case that fails, how much it matters, what was changed, and the test or run that now covers it. Findings R1 to R9 came from that review. D1 to D3 came from a second reading of the plan, made without simulation, and were then checked here with the shortest run that shows each one. L1 to L3 were found in the runs of the first circuit, P1 to P5 while OTA1 was drawn and extracted, and M1 and M2 while the loop model was built. L4 and L5 came from a reading of the records after the loop model, B2 and B3 from the review of the plan for drawing every block, E2 to E5 from the review of the plan for power-down and reset, Q1 and Q2 from the quantizer's runs near its thresholds, and M3 from the agreement runs after the retimer's repairs.

Runs named here are ``signoff sim signoff/farloop.toml BENCH --corner CORNER`` on the schematic unless stated otherwise. Figures that depend on a run are given in the datasheet table of the README with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At tt and -6 dBFS the summer node's capacitance to ground lags every branch by about 1.8 times the compensation constant. With a1 = 2 and k0 = 0.875 the direct path acts too weak, SQNR falls to 58 dB and both integrators swing three times too far.
     - blocks sndr and the swing
     - The coefficients are derived in the budget from the lag that a summer run measures. The summer keeps every branch near 100 kOhm at minimum width and compensated to 4 ns, and feeds the direct path through an attenuator (D2), so the measured lag is small (tau'/tau about 1.09 at every corner).
     - summer_lag (row summer_direct_path), then ``python3 -m budget`` on the collected block figures, and the model bench, which reads each branch's weight and ratio at fs/2 from its own summer_lag run (row sndr at every corner).
   * - R2
     - At slow_cold and fast_hot a transistor run at the typical bank code against a trimmed model disagrees by a third on first-integrator swing, and at fast_hot the states swing two to three times the scaling.
     - blocks agreement, threatens startup
     - Every modulator bench runs the trim search first and uses its codes. The search runs in the same deck, so it shares the corner and the mismatch sample.
     - mod_dc, mod_tone and mod_start print the codes and the peak and RMS of y1 and y2 per side. The agree bench runs mod_dc and the model with the codes of one trim search (row agreement at every corner).
   * - R3
     - At tt OTA1 at 28 dB and OTA2 at 22 dB put the leakage poles inside the band and cost about 2 dB, and the in-loop bandwidth about 0.9 dB more. Resistor noise at 85 C with R high is 74 uVrms, over its line.
     - costs margin
     - OTA2 is held to 28 dB like OTA1, the budget allows 2 dB for gain, bandwidth and trim, and the thermal line is evaluated at 85 C with R high.
     - Budget test of eps1 = 0.020 and eps2 = 0.025 (costs 1.9 dB in its loop simulation). int2_loop prints OTA2's gain. int1_noise at fast_hot and at the crossings. The model takes both measured gains and in-loop unity-gain frequencies, and a test moves SQNR with a factor of 2 in gain.
   * - R4
     - With the matrix ratio centred at slow_cold, the lvt pfet's larger temperature coefficient puts the trip point, and a CMFB referenced to a replica of it, 110 to 260 mV above mid-supply at tt and fast_hot.
     - blocks startup and ota1_mismatch
     - The ratio is centred at tt, and the CMFB compares the sensed output common mode with VDD/2 from a resistor divider through a matched inverter pair, so the trip point does not set the common mode.
     - The matrix-half trip-point runs (OTA matrix half note), ota1_ac and ota1_cmfb printing the output common mode, and mod_start.
   * - R5
     - At slow_cold an inverter-pair CMFB that returns current through resistors into the virtual grounds reaches 45 degrees only over about 10 mV of range, and a low-gain version adds up to 88% to the first integrator's resistor noise power.
     - blocks ota1_cmfb_pm, ota1_mismatch, dc_mean
     - The CMFB drives a header and footer shared by both matrix halves, so no CMFB current or noise enters the virtual grounds. A MIM capacitor with a series resistor sets its dominant pole and a zero (CMFB phase margin note).
     - ota1_cmfb and ota2_cmfb at every corner, int1_noise with the CMFB in place.
   * - R6
     - An OTA AC bench that closes a DC path from each output to its input self-biases the OTA at its own trip point, so the gain and phase rows pass while the common mode fails.
     - hides failures of several rows
     - The OTA and integrator benches hold the inputs' common mode through R_in and R_dac at VDD/2 and close only a differential DC path.
     - ota1_ac prints the output common-mode error and the CMFB control node beside the gain.
   * - R7
     - At slow_cold an OTA sized for 2.5 mS at tt keeps 0.8 to 1.45 mS, and the C1-loaded unity-gain frequency falls under 300 MHz. Sizing for that at slow_cold instead raises tt power to 3.3 to 5.9 mW.
     - blocks ota1_gbw or power
     - gm is sized at slow_cold with its trimmed C1, and the header and footer hold the current down at tt and fast_hot.
     - ota1_ac at slow_cold prints gm, gain and GBW. mod_dc prints power at tt.
   * - R8
     - A four-by-four matrix has about 0.9 pF of gate capacitance per side, so beta1 is near 0.36 and the in-loop unity-gain frequency is about 364 MHz at tt and 210 MHz at slow_cold. The C1-loaded GBW row never sees it.
     - costs about 1 dB
     - Input capacitance targets of 0.5 to 0.9 pF, the in-loop unity-gain frequency as a design target, and the in-loop pole in the coefficient derivation.
     - ota1_ac prints the input capacitance, int1_loop and int2_loop print the in-loop unity-gain frequency, and the budget reads it.
   * - R9
     - At ss, 1.62 V, 85 C with R and C high the bank must reach 0.76 of nominal, and at ff, 1.98 V, -40 C with R and C low it must reach 1.35 to 1.42. The planned 0.78 to 1.33 misses both.
     - costs margin
     - The banks span 0.72 to 1.44 of nominal in 16 codes. The step is 4.8% of nominal, so the residual at the low end can reach 3.3% (L1).
     - The trim bench at both crossings prints the code and the residual.
   * - D1
     - The model's OTAs are linear, so a first integrator with third-order distortion of -58 dBc would leave the model at 64.6 dB while the circuit falls to about 57 dB, and the HD3 row would pass.
     - would hide a failure of sndr and hd3_stretch
     - The model takes each OTA's output current against differential input and output voltage from a DC sweep of the OTA with its CMFB at the corner (ota1_curve, ota2_curve), scaled to the measured loaded gain.
     - A model test with a known cubic term in the OTA curve gives the third harmonic that the cubic predicts within 2 dB. Row hd3_stretch at every corner, and the long transistor runs.
   * - D2
     - A 700 kOhm direct-path resistor at minimum width puts tens of fF of body capacitance on the summer node and is a distributed line, so the direct path arrives late and does not share the other branches' lag.
     - costs the excess-loop-delay compensation
     - Held for the plan. The DAC swing is divided by 7 in a 30 + 10 + 30 kOhm attenuator and the branch resistor is 95.7 kOhm, and every long summer resistor is simulated as four sections (summer direct path note).
     - summer_lag, row summer_direct_path: the direct path's response at fs/2 matches the first integrator's within 10% at every corner.
   * - D3
     - A trim search at each corner's own temperature hides the drift of a part whose static code was chosen at room temperature. With the resistor's coefficient and the step, the error reaches about 6.5%.
     - understates the RC error quoted
     - Held for the plan. Every search now chooses its codes at 27 C and holds them at the corner's temperature, in the modulator benches too. The bank switches were changed to lvt so that they still conduct at slow_cold (bank switch note).
     - trim, rows rc1_held and rc2_held at 6.5%. The model takes R_in*C1 and R_2*C2 with the held error of its own trim run.
   * - L1
     - At every corner the trim leaves a residual that no 4-bit binary bank over a 2:1 span can hold to the planned 2.5%. At the low end of the range (code 1) it is 2.6 to 3.3%.
     - plan error, costs nothing measurable
     - The plan now states 2.4% above a bank factor of 1, 3.3% at the low end at 27 C, and 6.5% with the code held at the corner. The project no longer lists the low-end residual as open.
     - trim at every corner and crossing, rows rc1_held and rc2_held.
   * - L2
     - The plan's jitter allowance (85 uVrms) is not what its own formula gives (79 uVrms, 71.1 dB).
     - none
     - The plan shows the formula and keeps 85 uVrms as its allowance.
     - ``python3 -m budget`` prints the formula's value.
   * - L3
     - Does the loop as built reach its budget at tt, slow_cold and fast_hot, and does OTA1's distortion threaten the SNDR row (D1)?
     - checked, sound
     - None needed. Transistor runs of 8192 cycles at -6 dBFS and 531.25 kHz, without device noise or jitter, gave 72.3, 67.8 and 69.5 dB of SNDR and an HD3 of -79.7, -76.6 and -74.2 dBc. They were made outside this repository, on the schematic, and are recorded in the plan's design review (Later findings).
     - ``make mod_long`` at tt, slow_cold and fast_hot with OTA1 extracted: 68.84, 66.26 and 67.94 dB of SNDR and -74.6, -71.8 and -71.7 dBc of HD3 on transistors, against 67.11, 66.45 and 67.55 dB from the model over the same cycles (datasheet, Model against transistors).
   * - P1
     - Extracted at tt, OTA1's CMFB loop loses 7 degrees of phase margin against the schematic (61 against 68). The sense node vcms carries 17 fF of wiring to ground, which divides the sense capacitors' feedforward (4.4 degrees when added alone to the schematic), and the control node 30 fF (2.2 degrees).
     - costs margin, row met
     - None needed. The margin is 61, 65 and 65 degrees at tt, slow_cold and fast_hot on the extracted netlist, against a row of 45.
     - ota1_cmfb at every corner, extracted.
   * - P2
     - OTA1's own wiring is 26 fF on each input and 32 fF on each output once drawn, against the 8 and 10 fF estimated for whole nets in the schematic.
     - costs about 1% of GBW
     - The estimated loads now stand for the wiring between blocks only (4 fF on each virtual ground, 5 fF on each output). The two halves' wiring differs by 0.5%.
     - ``make wiring`` prints each output's share. ota1_ac and int1_loop on the extracted netlist at every corner.
   * - P3
     - A row of the OTA1 configuration whose bench holds undrawn cells (the banks) is judged only as met on the schematic, even though OTA1 is simulated extracted in it.
     - keeps one row open
     - None while the banks are not drawn. The row stays on the pending list with its extracted figures.
     - ``signoff run signoff/ota1.toml``.
   * - P4
     - A slip in the drawing, such as a matrix string with three gates, changes the circuit that is built while the schematic stays right.
     - would build a different OTA
     - A planted layout fault draws one string of half b with three gates. LVS must fail on it.
     - Fault matrix_string_three_gates in the OTA1 configuration.
   * - P5
     - At ss, 1.62 V, 85 C with R and C high, mod_dc starts from an operating point with both integrators at the rails. With OTA1 extracted the loop needs one more overshoot to recover and settles near cycle 44 instead of 32, so the window's first cycles count a recovering loop. The mean error is 2.34% FS against 0.78% with the schematic OTA1 in the same deck.
     - costs margin on dc_mean at one crossing
     - mod_dc is kept as it is, so that nothing is eased. A reset pin now starts the loop from zero state (E5), and dc_mean_from_reset reads the same 256-cycle window counted from rst's fall, with no recovery tail in it.
     - mod_dc at the crossings (``make crossings``), and mod_reset (row dc_mean_from_reset at every corner).
   * - M1
     - The agree bench's transistor run starts from the operating point with the clock stopped, where both integrators sit at the rails, and rings out of it until about cycle 45. With the model started from zero, the first integrator's RMS swing over cycles 32 to 288 disagreed by 13.0% at tt and 12.4% at slow_cold.
     - blocks agreement
     - The model takes up the transistors' run at cycle 32, from the node voltages and the DAC bit of the same waves (model agreement note). Agreement is then 5.2, 1.9 and 3.7%. The agree_reset bench, outside CI, makes the comparison started from reset on both sides (mod_reset's run against the model from zero state), which needs no hand-over.
     - agree at every corner (row agreement).
   * - M2
     - The first-integrator noise from .noise integrated at 20 points a decade reads 3.6% high against its own spectrum, so the noise the model adds would not be the noise the row reports.
     - understates the noise margin by 3.6%
     - int1_noise sweeps 200 points a decade, and the model checks the spectrum's integral against the printed figure within 2% (noise integration note).
     - int1_noise at every corner, and the model bench's check.
   * - M3
     - After the retimer repairs, model and transistors part 6 to 16 cycles after the hand-over; agreement 19.2% at slow_cold, 18.1% at fast_hot.
     - row missed
     - Three model attempts, none kept (agreement after the retimer note).
     - agree, pending.
   * - L4
     - At every corner the OTA1 configuration stays open. Its gain bench holds bank1 and bank2 through the trim search, and neither was drawn, so the row stood on the schematic although OTA1 itself was extracted (30.95, 30.78 and 29.00 dB).
     - leaves a row pending
     - Both banks are drawn, as equal MIM units with the fixed part split at the ends of the unit rows, and so are the resistor arrays that the bench and the trim search hold. The OTA1 configuration lists every one of them.
     - ``signoff run signoff/ota1.toml`` ends in SIGNOFF PASS (gain 30.95, 30.78 and 29.01 dB on the extracted netlists).
   * - B2
     - Once a cell has a layout key, a planted fault that patches its SPICE no longer acts. A changed resistor body passes LVS unseen, and a changed connection breaks the match, so the bench only crashes.
     - would void the planted faults
     - Every fault on a drawn cell patches its layout script and rebuilds the cell in the configuration's build step. OTA1's matrix string and OTA2's sense capacitors are layout slips that LVS catches. The three circuit faults are planted in both views, so that LVS still matches and the extraction carries them: the comparator's input pair takes the other input at its gates (comparator_inputs_swapped), the retimer's slave gate takes the other clock phase (slave_clock_swapped), and the summer's attenuator bars are ten times their length (summer_attenuator_tenfold, patched in both views although LVS does not compare resistor bodies, so that the schematic tells the same story). The quantizer configuration adds a layout slip in the comparator, a via that joins inp to its dummy's grounded gate.
     - The faults of ``signoff run signoff/farloop.toml`` (quantizer_logic at every corner for the two swaps, sndr at every corner for the attenuator), ``signoff/ota1.toml``, ``signoff/ota2.toml`` and ``signoff/quantizer.toml`` (LVS), in the CI run recorded in the README.
   * - B3
     - ota2_cmfb held integrator1, integrator2, the DAC and both banks, so an OTA2 configuration that listed only OTA2 left its row on the schematic. The trim replicas were single kit bars, so the held RC error never saw the drawn arrays' bar ends.
     - leaves a row pending, hides an RC error
     - ota2_cmfb holds OTA2 with its two bank2 capacitors, the drawn R_2 array, kit R_s2 loads and y1 held at the common mode through 500 Ohm, the first integrator's common-mode output impedance. The trim search instantiates one side of each drawn resistor array. The OTA2 configuration lists every drawn cell that the bench holds.
     - ``signoff run signoff/ota2.toml`` and ``signoff/quantizer.toml`` end in SIGNOFF PASS with no pending row, the quantizer's listing the comparator, retimer and DAC drawn and resistor1, which loads the DAC in its bench. ``signoff/modulator.toml`` lists every leaf cell drawn. rc1_held and rc2_held at every corner on the drawn arrays. All in the CI run recorded in the README.
   * - L5
     - At ff, 1.62 V, 85 C an 8192-cycle transistor record of the -6 dBFS tone read -69.4 dBc of HD3 (OTA1 schematic) against the model's -73.9 dBc over the same cycles, which looked like a mechanism missing from the model.
     - would leave the hd3 stretch row on an incomplete model
     - No change to the model, and the gap is bounded rather than closed. The kit's res_high_po has no voltage coefficient in ngspice, a transistor replay of the first integrator with the model's bitstream matches the model within -93 dBc at 3f, and one 8192-cycle reading spreads from -83.2 to -71.8 dBc over 40 model records (note "Third harmonic at ff, 1.62 V, 85 C against the model"). Later records read -73.9 dBc (OTA1 extracted) and -71.6 dBc (every loop-filter cell extracted), the latter 0.2 dB above the greatest model reading.
     - ``make mod_long``, ``make replay`` and ``make spread`` with CORNER=ff_hot_low_supply.
   * - E2
     - Wake-up and overload recovery judged on 32-cycle block means. One bit moves such a mean by 6.25% FS, so a block meets 3% FS only with exactly the ideal count of ones, and the rows would pass or fail on the bit pattern.
     - blocks two new rows, flaps in CI
     - Wake-up is read by mod_start's definition (output common modes within 60 mV of mid-supply, both integrators inside their swing), and every mean after it, or after rst's fall, is a 256-cycle mean.
     - mod_wake, mod_reset and mod_recover at every corner (rows wake_up, wake_mean, dc_mean_from_reset, overload_reset_mean), and the known-answer windows in ``tests/test_modes.py``.
   * - E3
     - Power-down with the clock running. Gating the clock after the retimer's first stage leaves that stage toggling its node, about 10 uA at fast_hot, the whole budget.
     - blocks the pd row at fast_hot
     - The retimer's first clock stage is a NAND with pd's inverse, so no node of the quantizer toggles in pd. The OTAs cut their footers, headers, CMFBs and dividers (note "OTA power-down leaves the header off"). Both masters of the retimer are set to opposite states in pd, because two masters powered up alike drove the two slave nodes against their cross-coupled pair (note "Retimer masters left to their power-up state in power-down").
     - mod_pd at every corner with the clock running and a tone driven (rows pd_supply, pd_reference), and ``make pd_record`` with the clock held low and at ff, 1.98 V, -40 C.
   * - E4
     - All four DAC switches off in pd. Two switches shared each gate net, so one switch per side was always on. Separate nets mean new DAC drivers, whose skew no row gated and which the model, moving the DAC by one delay, cannot see.
     - product risk to SNDR and HD3
     - Each switch has its own gated driver (note "DAC drivers late and skewed once split for power-down"), and a row of the project's own holds the skew. A planted fault leaves the gating out.
     - quant at every corner (row dac_skew) and fault dac_pd_gating_left_out (row pd_reference). ``make mod_long`` at tt and fast_hot against the model after the split has not been run yet.
   * - E5
     - rst high with the DAC running. The DAC's current through the reset switch would need about 300 Ohm at slow_cold.
     - blocks the reset row at slow_cold
     - The DAC is held off during rst by the same gating as in pd, so the switch carries the input current alone. An lvt transmission gate of 1.5 kOhm would need about 24 um of nfet at slow_cold, so the switch is one native nfet of 3 um (note "Bank reset gate too weak as an lvt transmission gate"). The state is read as vg - y across each bank.
     - mod_recover at every corner (row reset_state, after 256 cycles at 1.2 FS), and mod_reset from a start in reset.
   * - Q1
     - A decision ending at the falling edge at slow_cold left both DAC halves on vrefp.
     - limits SNDR to 57 dB
     - One master decides; lvt keeper (note "DAC halves split by a decision still moving at the falling edge").
     - quant_late (row dac_split).
   * - Q2
     - At slow_cold a decision ending near the falling edge moved the DAC up to 1 ns late; qm1 drove the master inverter.
     - about 60 dB SNDR
     - qm1 drives one inverter, buffered by the other row's complement stage.
     - quant_late (row late_edges).

