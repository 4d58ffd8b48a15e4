Design review
=============

The plan was read by reviewers with no part in it, who worked concrete cases through it at the worst corner and recomputed its budgets. A second reading of the plan added four cases (S1 to S4). S1 was built with its fix from the start, so its failing case was not simulated on the first plan. S2 to S4 each showed up in a block run of the first cut before its fix held (see doc/failures.md). A review of the plan for the drawn first stage, read against the first cut, added R13 to R20. A reading of the landed design against its promises on every die, with short simulations at one corner, added R21 to R23 and R29, and a review of the plan that mends them added R24 to R28. Each finding below is kept with its failing case, its severity, the fix that the design carries and the test or run that covers it. A finding whose test does not exist yet says so, and its part is listed in ``signoff/pending``.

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
