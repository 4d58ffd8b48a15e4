Design review
=============

The plan was read by reviewers with no part in it, who worked concrete cases through it at the worst corner and recomputed its budgets. A second reading of the plan added four cases (S1 to S4). S1 was built with its fix from the start, so its failing case was not simulated on the first plan. S2 to S4 each showed up in a block run of the first cut before its fix held (see doc/failures.md). A review of the plan for the drawn first stage, read against the first cut, added R13 to R20. A reading of the landed design against its promises on every die, with short simulations at one corner, added R21 to R23 and R29, and a review of the plan that mends them added R24 to R28. A reading of the channel as it delivers its output added R30 to R34, a review of the plan for the slice's noise and current added R35 to R41, and a review of the plan for detectors up to 2 MOhm added R42 to R45, which are not built yet. Each finding below is kept with its failing case, its severity, the fix that the design carries and the test or run that covers it. A finding whose test does not exist yet says so, and its part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The calibration short sat across a live detector, so the search trimmed away part of the signal (53 uV at 10 kOhm, readout 267 mV).
     - serious
     - A series switch opens inp while det_on is low, and short_in shorts the chip side during the search (see S1 for the node it shorts to).
     - Channel bench with the 0.32 mV source on from t = 0 (rows readout_tt, readout, gain). Two channel runs at tt with the detector's channel at about 1 and 10 kOhm (vgate 1.6 and 0.68 V), outside CI, read 321.55 and 321.64 mV.
   * - R2
     - The trim step followed the bias and left its 2.4 % window at the corners.
     - serious
     - Nominal step 4.88 uV, DAC unit current from the bandgap over res_high_po matched to the buffer's degeneration.
     - Trim bench at every corner, with the project rows trim_step (largest adjacent step) and trim_span, and the drift bench at tt (stretch row drift).
   * - R3
     - The noise budget left out flicker of the folding sinks and top sources (33 nV/rtHz at tt).
     - serious
     - Large sinks and top sources with gm at most 0.35 of the input device's, separate CMFB sink pair.
     - Noise bench, row noise at every corner. The bench also prints the sinks' and the input pair's share.
   * - R4
     - The search left a full LSB, and gain and offset were budgeted apart (readout 281 mV).
     - serious
     - Half-LSB cell on during the search; gain held to +-0.3 dB; latch offset budgeted.
     - Rows gain, readout, offset and offset_mismatch, and the logic bench (row logic_bench), which checks the code and the residual at offsets half an LSB either side of ten code boundaries and at both range ends.
   * - R5
     - A running-average demodulator left S +- O/3 ripple.
     - moderate
     - Two hold banks, one sampling while the other holds, swapped each period.
     - Stretch row ripple; strobe placed outside the sample windows and bank swaps.
   * - R6
     - The buffer's input pair was checked at vmid only.
     - moderate
     - Input pair margin held from vmid - 150 mV to vmid + 160 mV; OTA and CMFB pairs are pfet_01v8_lvt.
     - Trim bench prints the pair margin at codes 0 and 63 (141 and 276 mV at ss_cold). No row holds it yet.
   * - R7
     - en was the only reset, so outputs were unknown and a slow ramp ran the search at a low supply.
     - moderate
     - Asynchronous reset while en or bias_ok is low, every output at a known value.
     - Startup bench with en tied to vdd, the project row supply_ok, the Icarus reset test (row logic_reset) at power-up and in mid-search, and the logic bench, which drops en and bias_ok at every clk period of the sequence.
   * - R8
     - Both stages left reset together, so stage 1's release step was stored on stage 2.
     - moderate
     - rst2 is released two clk periods after rst1.
     - Channel bench prints offset_before_uv.
   * - R9
     - Switching the gain stranded charge on Cf2.
     - moderate
     - Cf2 units switch at their output plates and park at vcm. A change of g60 after done pulses rst2 and repeats the search at the new gain.
     - Logic bench cases with g60 changed at 18 clk counts after done, during a search and at enable. The gain-change channel run at tt (``make gain_switch``, recorded in the README) reads 40.20 dB and 9.09 uV after the second search.
   * - R10
     - The longest run was not budgeted.
     - moderate
     - Channel bench of 1.335 ms, which reads the output and the offset in one chopper period each; the model and the drift bench use their own short runs.
     - Channel run time at ss_cold recorded in the README at each landing.
   * - R11
     - The CMFB pairs lose linearity over stage 2's swing at ss_cold.
     - moderate
     - cmfb linear over vcm +- 160 mV at ss_cold.
     - stage2_loops with the outputs held 160 mV apart.
   * - R12
     - The buffer and preamplifier see more than vmid +- 150 mV.
     - moderate
     - nfet_01v8_lvt pairs with 100 mV margin from vmid - 150 mV to vmid + 160 mV.
     - buffer_loop at every corner, and the trim bench's pair margin at codes 0 and 63.
   * - S1
     - Connecting the detector after calibration lifted the stage-1 input common mode by 0.25 V with inn at 0.3 V, because the chip side was shorted to vss.
     - serious
     - inn stays connected through an always-on matched switch, only inp opens, and short_in shorts the chip-side inp to inn, so the common mode never moves.
     - Channel bench at ss_cold with inn at 0.3 V, as the project row readout_inn_high.
   * - S2
     - With en tied to vdd and a 10 ms ramp, the search ran and finished below 1.62 V and the code was kept.
     - serious
     - bg_ok, and so bias_ok, waits for a bandgap-referenced supply detector near 1.5 V.
     - Startup bench prints ok_vdd_v, held by a project row. The slow-ramp channel run that checks the offset after done is not built yet.
   * - S3
     - Trim step and span can leave the window with every budget met, and three codes hide a large carry step.
     - moderate
     - The +-2.4 % window is divided between gain spread, DAC current and DNL; the trim bench steps through all 64 codes.
     - Trim bench prints the largest adjacent step and both range ends, held by project rows.
   * - S4
     - The bandgap's start-up was neither tested nor part of bias_ok.
     - serious
     - bias_ok rises only with bg_ok, which needs the bandgap current up.
     - Startup bench prints bg_settle_us for both ramps, held by a project row at every corner.
   * - R13
     - The stage-1 loop bench rebuilt the stage around ota_fc and cmfb, so the phase-margin rows never simulated the stage they judge.
     - serious
     - benches/stage1_loops.py takes the stage1 netlist that signoff supplies, moves the gates on sump, sumn and cmc (the CMFB diode excepted) to new nets and splices in double-injection probes. It stops with an error when it finds none of those devices or too many.
     - Rows pm_stage1_diff and pm_stage1_cmfb, and pm_diff and pm_cmfb of ``signoff/stage1.toml`` on the extracted stage. On the schematic the new bench agreed with the old one within 0.7 degrees on the differential loop, but read 17.7 to 23.7 degrees on the CMFB loop against the old 53 to 60. The old break had hidden the sink gates' load on cmc (doc/failures.md), and the CMFB was redesigned. stage2_loops got the same splice. Unit tests in tests/test_stage1_loops.py and tests/test_stage2_loops.py.
   * - R14
     - MIM bottom plates sat on the summing nodes, so a layout could not both pass LVS and keep the summing nodes off the substrate.
     - serious
     - Top plates on the summing nodes in stage 1 and stage 2, in the schematic and the layout.
     - LVS of ``signoff/stage1.toml``. The noise and gain at tt moved from 21.3 to 21.27 nV/rtHz and from 60.04 to 60.04 dB after the swap alone (noise bench, schematic).
   * - R15
     - Unlisting chopper_in would stop every bench that holds stage 1.
     - serious
     - chopper_in, ota_fc and cmfb stay listed in ``signoff/habchop.toml``, ``signoff/stage1.toml`` lists them with ``layout = ""``, and its loop bench names stage1 alone.
     - ``signoff run`` on both configurations in CI.
   * - R16
     - The noise bench named devices inside stage 1, which an extracted stage renumbers.
     - serious
     - The noise row reads inoise_spectrum alone. The contributors are printed by benches/noise_parts.sp, which runs on the schematic only. No other bench probes inside stage 1.
     - Row noise on the extracted stage at every corner.
   * - R17
     - The CI budget did not close once the drawn stage, its configuration and the faults were added.
     - serious
     - Both configurations run from ``make test``, and the run time of .ci/run is printed and recorded in the README.
     - The clean-clone CI run of commit ecf2ab0, recorded in the README: 1502 s and 162 minutes of CPU on 8 cores, within the budget of 30 and 190 minutes, after the channel run was shortened (doc/failures.md).
   * - R18
     - A passives crossing cannot become a row, because ``at`` cannot change res or cap.
     - moderate
     - Supply crossings that fail become project rows, and a passives crossing that fails is listed with its figure.
     - records/crossings.toml and doc/crossings.md, from ``make crossings``.
   * - R19
     - The supply current row leaves out the logic, because the d_cosim bridges draw nothing from the supply.
     - moderate
     - The README says so beside the row, and adds the flow's estimate of the logic's power.
     - The flow bench prints logic_power_uw from OpenSTA on the routed netlist with activity from its own simulation (1.05 uW at 320 kHz, typical corner).
   * - R20
     - Stage 2 lost its loop gain at ff, 1.62 V and 85 C (59.13 dB), because the output cascodes left saturation on the low swing.
     - serious
     - Folding sinks widened to W/L 70/18 and the fold node lowered, so the cascode keeps at least 109 mV on stage 2's low swing at every locked corner and at ff, 1.62 V and 85 C (doc/failures.md).
     - Project row gain_ff_low_vdd (channel at ff_hot with vdd = 1.62), and the crossings record.
   * - R21
     - The demodulator took a point sample of stage 2's output and folded the cascade's 201 kHz noise bandwidth into its 20 kHz sample rate, so the held output carried about 3 times the first stage's floor and each decision about 8 uV rms.
     - serious
     - Each stage-2 output line reaches its four sampling switches through 3.3 MOhm of res_high_po, and the windows span counts 2 to 6 and 10 to 14, so each capacitor averages its phase (RC 5.4 to 8.5 us over the corners, model and block deck). The model gains stage 2's band limit and the window.
     - Project rows held_noise_ratio (at most 1.6) and decision_noise (at most 4 uV) from the model bench at every corner, with the window RC from a block run of the sampling loop. The seeded transient record ``make noise_fold`` (doc/model.md). Planted fault window_resistor_bypassed.
   * - R22
     - The 6-bit DAC met its step and span on the nominal die only. Over the kit's mismatch at ss_cold seven of eight seeds missed the 5.0 uV step and three the 150 uV span.
     - serious
     - Seven bits at a nominal step near 3 uV from units of four times the area (doc/trim_dac.md), so both hold at 3 sigma.
     - A DC bench of the output stage with 10 mismatch samples at ss_cold and ff_hot (project rows on the step, span and buffer pair margin). The trim bench of the whole path at the three corners (trim_step, trim_span).
   * - R23
     - An enable with g60 low raised done for 50 us after the 60 dB search, connected the detector with the 60 dB code at 40 dB, and ended at 2.15 ms.
     - serious
     - The restart is decided at the end of the last search period, before done is set, so done and det_on rise once, after the 40 dB search.
     - Logic bench cases in which done rises exactly once at g60 low. Channel bench at 40 dB at tt (project rows cal_time_g40, done_once_g40, gain_g40).
   * - R24
     - A fine DAC cannot trim the 40 dB mode to 5 uV, because every search leaves the comparator's offset at out, which the 40 dB gain refers to the input a hundred times larger.
     - serious
     - Not built. The 40 dB mode keeps its residual (half a 40 dB step and the comparator's offset over 100), and the datasheet states it.
     - None yet. The channel bench at 40 dB prints the 40 dB offset at tt.
   * - R25
     - A fine DAC of +-0.8 coarse steps reaches less than the 60 dB residual with decision noise, and a twelfth bit would take the calibration past 2 ms.
     - serious
     - Not built, for the reason of R24. Bits are now decided in two periods, which leaves room for more bits within 2 ms.
     - None yet.
   * - R26
     - An averaging demodulator keeps a share beta of each old value, so a 5 mV burst would still show 5 periods later.
     - serious
     - After every release of the stages each bank's first window tracks fully through a bypass across its resistor (track), and beta is at most 0.16 at ss_cold, so the held output settles to 0.1 % within 8 periods.
     - Project row burst_recovery at tt (readout 7 and 8 periods after a 5 mV, 200 us burst) and ``make burst_corners`` at ss_cold and ff_hot. The demodulator's block deck ``make demod_window`` for the step answer.
   * - R27
     - Two channels with today's shared blocks draw 299.4 uA at tt.
     - serious
     - Belongs to the second channel, not built yet.
     - None yet.
   * - R28
     - A seventh bit, the trim mismatch samples and two-channel runs would take CI to about 43 minutes.
     - serious
     - The trim mismatch samples run on a DC bench of the output stage, and each new function has one row at tt in CI with its other corners as records.
     - The run time of .ci/run, printed and recorded in the README.
   * - R29
     - Under ``.options klu`` a perturbed copy of the channel bench read 300.37 mV against 322.02 mV, because one bank's held charge jumped while its plates floated at the DC operating point.
     - serious
     - No deck sets KLU, and the logic holds sa and sb high in reset, so no hold plate floats at the operating point.
     - Every bench on the default solver; the logic bench and the reset test check the reset levels of sa and sb.
   * - R30
     - What out delivers was noisier than the specification's 30 nV/rtHz: a white floor of 23.77 nV/rtHz at tt and 24.14 at ff_hot times a held-output ratio of 1.42 and 1.52 is 33.8 and 36.7 nV/rtHz at the input (model, extracted first stage), while the noise row held the first stage's floor alone.
     - serious
     - The first stage's current moves to its pair (40 uA tail), its sinks run at a high overdrive, and the windows widen to six clk periods (R35 to R41).
     - Project row delivered_noise at every corner (model, sqrt((Fw r)^2 + w Ff^2) from the block runs), at most 30 nV/rtHz, and the planted fault stage1_wide_sinks, which it catches. ``make noise_fold`` at tt and ff_hot against the model's ratio.
   * - R31
     - done stayed high for about 44 us at 40 dB with the 60 dB code after g60 fell, because g20 followed g60 two clk periods after it changed and done fell only at the next count 15.
     - moderate
     - done falls at the clk edge at which the logic sees the new g60, and g20 is the searched gain, so it never moves while done is high.
     - Logic bench (row logic_bench), a g60 change at every count of a period after done.
   * - R32
     - With g60 low at enable, a 60 dB search that ended at a range end raised trim_end although the 40 dB code lay inside its range.
     - moderate
     - The range-end flag clears at the restart, so trim_end describes the code that is kept.
     - Logic bench (row logic_bench), a 60 dB search at a range end followed by a 40 dB search inside it.
   * - R33
     - trim_dc took the path gain with 2 pF across stage 2's outputs, and the model's transistor run used track high and two-clk windows, and a stage-2 load of 1.015 pF a side.
     - moderate
     - Each bench holds the circuit as built. The model's path run uses the logic's windows and the window resistors, and the model takes stage 2's load from its netlist.
     - Rows trim_step_mismatch, trim_span_mismatch, model_gain and model_gain_predicted on the corrected benches.
   * - R34
     - The buffer pair's margin over the 10 samples at ss_cold had a 3-sigma end of 99 mV against the row's 100.
     - moderate
     - The buffer runs at 20.8 uA with 5 uA tails, and the trim DAC note takes its spread from the samples (mean 133.0 mV, sigma 7.3 mV, 3-sigma end 111.3 mV at ss_cold).
     - Row trim_pair_margin over 10 samples at ss_cold and ff_hot, and the 3-sigma figure in doc/trim_dac.md.
   * - R35
     - A floor of 22 nV/rtHz times a ratio of 1.3 is 28.6, not 26, and the 20 kHz flicker adds to it.
     - serious
     - One budget a corner, sqrt((Fw r)^2 + w Ff^2), from which the floor follows. The weight w comes from the window's RC kernel (1.39 to 1.53), not the plain window's 1.23.
     - Row delivered_noise and the model's printed terms; the device budget in doc/noise_budget.md.
   * - R36
     - A ratio of 1.3 and an 8-period step answer could not both hold at every corner.
     - serious
     - The ratio is held at 1.4 and the step answer on the window's beta at 8 periods.
     - Row held_noise_ratio and ``make demod_window`` at the three corners.
   * - R37
     - 26 nV/rtHz did not fit in a 120 uA slice.
     - serious
     - Stage 1 at 57.9 uA, stage 2 at 26.4 uA and the buffer at 20.8 uA, so a slice draws 118 uA and habchop about 131 uA at tt.
     - Project row supply_current_done at tt; ``make block_currents``.
   * - R38
     - The CMFB sinks were left out of the noise budget.
     - serious
     - The budget names them, and the CMFB takes instance parameters as the OTA does. Stage 1's CMFB sinks are 4.9/20 at the folding sinks' density.
     - Row noise at every corner, doc/noise_budget.md, and stage1_loops at the corners and crossings (``make crossings``).
   * - R39
     - A window that opens one clk period after the chopper edge does not see settled output, and the model took its gain at the window's end.
     - serious
     - The windows widen toward the end of the half period (R41), and the model weights its gain over the window.
     - Rows model_gain and model_gain_predicted; ``make demod_window`` at ss_cold.
   * - R40
     - The averaging windows cost a detector of 493 kOhm 0.68 dB of gain at ss_cold (59.24 dB and 9.85 uV after trim).
     - serious
     - Windows at counts 2 to 7 and 10 to 15, each closing at the clk edge at which the chopper phase flips, with phasegen holding the chopper's switches back by 71 to 113 ns, so they open 6.25 us after the edge. A first cut with the chopper on the falling clk edge opened them at 4.7 us and read 58.81 dB at ss_cold.
     - Project rows gain_detector_500k and offset_detector_500k at tt; ``make detector_corners`` at ss_cold and ff_hot. At ss_cold the record reads 59.33 dB.
   * - R41
     - Windows widened toward the chopper edge (counts 1 to 6) would lose about 1.4 dB at 493 kOhm and ss_cold.
     - serious
     - The windows widen toward the end of the half period instead.
     - As R40.
   * - R42
     - A positive-feedback capacitor crossed like Cf1 would be a Miller capacitor, and the detector would supply about 21 pF per edge.
     - serious
     - Not built. The loop for detectors up to 2 MOhm comes after the second channel and the drawings.
     - None yet.
   * - R43
     - The offset grows with the detector's resistance, from the chopper's DC input current with det_on high, and the loop does not remove it.
     - serious
     - Not built, as R42.
     - None yet.
   * - R44
     - The loop rings into the windows, with an overshoot of 10 % at 9.4 us at 2 MOhm.
     - serious
     - Not built, as R42.
     - None yet.
   * - R45
     - A 1 pF input capacitance is neither reachable with one unit nor what an .ac run measures.
     - serious
     - Not built, as R42.
     - None yet.
   * - R46
     - A detector of 0.5 MOhm read 58.99 dB at ff, 85 C, 1.62 V with res and cap high.
     - moderate
     - Stage 1 settles faster without output capacitors, its CMFB on 300 kOhm.
     - ``make detector_crossing`` and its rows in records/crossings.toml.
