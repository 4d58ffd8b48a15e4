# habchop

habchop is a self-calibrating chopper readout channel for a CMOS terahertz imaging chip, on SKY130. It amplifies the DC response of an antenna-coupled NMOS plasma-wave detector, a few hundred microvolts, by 60 dB and nulls its own offset at every enable. The input is chopped at 20 kHz, amplified by two capacitive-feedback stages (40 dB, then 0 or 20 dB), demodulated by a two-bank sample-and-hold whose capacitors average each half period through window resistors, and driven onto 10 pF by a Miller buffer. At enable the detector is disconnected, the input is shorted, and a successive-approximation search sets a 7-bit trim current in the buffer's input pair until the output sits on its reference.

```
             det_on                       c1/c2 (chop)       rst2, g20        sa, sb, bank, track trim[6:0], half
               |                              |                  |                  |                    |
 inp --[Rdet]--o/ o--+--[chopper_in]--Cin1--[ota_fc + cmfb]--Cin2--[ota_fc + cmfb]--[sh_demod]--[buf_miller]--+-- out (10 pF)
 inn ----------------+   short_in (inp to inn)    stage1             stage2            two banks     [trim_dac] |
                                                                                                              +--[comp_pre]--[strongarm]--> comp
 clk (320 kHz) --> [habchop_ctrl] --> chop, sa, sb, bank, track, strobe, rst1, rst2, short_in, det_on, g20, half, trim, done, trim_end
 [bias] --> 1 uA sinks, bias_ok     [bandgap] --> trim DAC reference, bg_ok     [vref] --> vcm (0.40 VDD), vmid (0.50 VDD) = ref
```

## Results

The full table of rows, with each figure's corner and source, is in the datasheet, [doc/datasheet.md](doc/datasheet.md). Its figures were printed by the clean-clone CI run of commit 86b3dff on 2026-12-23 (`bash .ci/run` with an empty HOME, on this 8-core machine, alone on it), whose `signoff run` ended SIGNOFF PASS on both configurations: 40 of 40 spec items and 6 of 6 planted faults on signoff/habchop.toml, DRC, LVS, extraction, both phase margins and the layout fault on signoff/stage1.toml, and 228 pytest cases passed. In short, with the first stage extracted, the other blocks as schematics and the channel bench's detector of about 3 kOhm (gate 0.9 V) unless a figure names 0.5 MOhm: readout 322.8 / 323.4 / 319.8 mV, gain 60.08 / 60.09 / 60.05 dB, offset after trim 0.36 / 0.21 / 2.08 uV at tt / ss_cold / ff_hot and at most 1.83 uV over the 10 mismatch seeds, calibration 0.906 ms, the first stage's noise 18.3 / 17.5 / 18.5 nV/rtHz, and what out delivers, referred to the input, 23.1 / 21.0 / 25.0 nV/rtHz (model, from the floor, the held-output ratio of 1.28 / 1.22 / 1.38 and the flicker at 20 kHz). With a detector of 0.5 MOhm the gain at tt is 59.69 dB and the offset after trim 8.14 uV. The supply current with done high is 132.9 uA of analog supply at tt, and the flow's estimate of the logic at 320 kHz (0.95 uW, about 0.53 uA) brings it to about 133.4 uA. Every phase margin of the two stages and the buffer is at least 66 degrees, the model is within 0.02 dB of its transistor run, the logic bench has no failure and the reset test no unknown output, and the flow has no routing violation with setup and hold slack of 22.39 and 0.158 ns. The ripple, a stretch row, reads 0.77 to 0.91 mV, and with a detector of 0.5 MOhm 0.73 mV at ss_cold, 0.88 mV at ff_hot and 0.83 mV at ff, 85 C, 1.62 V with res and cap high (`make detector_corners` and `make detector_crossing`, the tree of commit 7914b25).

## Records outside CI

The runs too long for CI are make targets, each written down with the run that made it, misses included, on the extracted first stage unless a line says otherwise. The lines marked 2026-12-23 ran on this design; the others ran on earlier designs and were not rerun, which their lines say.

| record | run | result |
|---|---|---|
| crossings, block benches | `make crossings_blocks`, the tree of commit 7914b25 on 2026-12-23 (doc/crossings.md) | every binding row holds at the five crossings and every margin of the two stages and the buffer is at least 62 degrees; noise 15.6 to 21.1 nV/rtHz |
| crossings, channel, and slow ramp | `make crossings_channel`, `make slow_ramp`, commit 57b270b (doc/crossings.md) | not rerun on this design; on the earlier design every binding row held |
| burst recovery at ss_cold and ff_hot | `make burst_corners` (doc/demodulator.md) | a rerun on commit 062e133 on 2026-12-23 did not finish: both runs reached signoff's 30-minute limit while the CI run and other records shared the machine. The last figures, 0.055 dB at ss_cold and 0.060 dB at ff_hot against 0.1 dB, are of commit ae87a45, before stage 2's CMFB got 150 kOhm of degeneration |
| detector of 0.5 MOhm at ss_cold, ff_hot and ff, 85 C, 1.62 V with res and cap high | `make detector_corners`, `make detector_crossing`, the tree of commit 7914b25 on 2026-12-23 (doc/detector.md) | 59.33 dB and 9.32 uV at ss_cold, 59.87 dB and 9.83 uV at ff_hot, 59.26 dB and 13.74 uV at the crossing, which the crossing's rows hold to the gain and offset rows |
| held-output noise on transistors | `make noise_fold` at tt and ff_hot (doc/demodulator.md) | a rerun at tt and ff_hot on commit 2bd2ba6 was stopped before its end, to leave the machine to the CI run, so it gave no figure. The last figure, 1.49 times a seeded 100 nV/rtHz source at tt against the model's 1.42, is of the five-clk windows (commit 6a65a59); the model now gives 1.28 at tt and 1.38 at ff_hot |
| demodulator block deck | `make demod_window`, commit 17a2b43 on 2026-12-23 (doc/demodulator.md) | window RC 8.92 / 10.78 / 7.32 us, beta 0.122 / 0.176 / 0.077, 0.1 % of a step in 6.6 / 7.9 / 5.4 periods from beta at tt / ss_cold / ff_hot |
| model calibration over 1,000 draws and spectra | `make model-mc`, `make model-spectra`, commit 2bd2ba6 on 2026-12-23 (doc/model.md) | after trim 100 % of draws within 20 uV with the decision noise counted, sigma 2.4 uV, worst 8.6 uV |
| block currents and the phases' non-overlap | `make block_currents` (commit d544a68), `make phasegen_overlap` (commit 2bd2ba6, schematic), 2026-12-23 | see Blocks |
| drift on five mismatch samples | `make drift_samples`, commit 5fad768 | 0.011 to 0.019 uV/C on the earlier design; not rerun |
| gain change and detector resistance at tt | `make gain_switch`, `make detector_sweep`, commit 477b049, on the earlier six-bit design (doc/detector.md) | not rerun on this design |

## CI run time

The clean-clone CI run of commit 86b3dff (2026-12-23, this 8-core machine, with nothing else running) took 1909 s of wall time and 11725 s of CPU, against the budget of 30 minutes (1800 s), so it is 6 % over. The spec rows, which hold the channel runs, took 1601 s of it and the planted faults 249 s. On a machine with 2 cores the same CPU time spread over both cores comes to at least 98 minutes, within CI's 120 minutes but not the budget.

`signoff/pending` lists nothing open.

## Using it

The project needs ngspice 45 with Verilator for d_cosim, Icarus Verilog, Yosys and OpenROAD with the stock flow under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, matplotlib and pytest from PyPI, and the sign-off command `signoff`, which judges every row against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`. The specification names scipy too, but nothing in the project imports it, so it is not installed.

| command | what it does |
|---|---|
| `make channel` | builds the logic library and runs the whole channel at tt, with the calibration in the transient |
| `make test` | the tests: lints the logic, runs the measurement tests (pytest), draws the first stage, then runs `signoff run` whole on signoff/habchop.toml and signoff/stage1.toml and prints `signoff/pending` |
| `make logic`, `make reset`, `make flow` | the logic's self-checking Verilator testbench, its Icarus reset test, and the stock OpenROAD flow on sky130hd, outside signoff |
| `make model` | the model bench at tt: block runs, the model and its short transistor run |
| `make model-spectra`, `make model-mc` | the model's output spectra and its calibration over 1,000 mismatch draws (doc/model.md) |
| `make layout` | draws the first stage in Magic into build/layout/stage1.gds; `make layout-png` redraws doc/stage1_layout.png |
| `make gain_switch`, `make detector_sweep` | the records of the channel at tt after a change of g60, and over the detector's gate bias (doc/detector.md) |
| `make noise_spectrum`, `make plots` | the noise spectrum of the first stage at tt, and the datasheet's plots from the runs that made them |
| `make detector_corners`, `make detector_crossing` | the channel with a detector of 0.5 MOhm at ss_cold and ff_hot, and at ff, 85 C, 1.62 V with res and cap high (doc/detector.md) |
| `make crossings`, `make slow_ramp` | the records at the crossings of the supply, temperature and passives ranges, and on a slow supply ramp with en tied to vdd (doc/crossings.md) |
| `make burst_corners`, `make noise_fold`, `make demod_window` | the burst recovery at ss_cold and ff_hot, the held-output noise with a seeded input source at tt, and the demodulator's block deck at the three corners (doc/demodulator.md) |
| `make drift_samples`, `make block_currents`, `make phasegen_overlap` | the drift bench on five mismatch samples, each block's supply current at tt, and the chopper phases' non-overlap |

Any bench runs alone at one corner, for example `make trim CORNER=ss_cold`. `.ci/run` installs what the run needs and calls `make test`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | detector drain and its reference node, DC level 0 to 0.3 V |
| clk | input | 320 kHz, 16 times the chopper rate |
| en | input | enable. While it is low, or bias_ok is low, the logic is held in reset |
| g60 | input | 1 for 60 dB, 0 for 40 dB |
| out | output | ref plus the amplified input, drives 10 pF |
| ref | output | vmid, the reference for out |
| done | output | high once the calibration has finished |
| trim_end | output | high with done when a search since the last reset ran into a range end of the trim, held until the next reset |

## Blocks

Every block is a SPICE subcircuit on the PDK's devices, with its junction areas and estimated wire loads. The first stage is also drawn, and every bench that holds it simulates its extracted netlist, with the wiring capacitance that Magic finds in place of estimates. Three of them, whose devices repeat in long rows (trim_dac, phasegen and sh_demod), are written by short generators in cells/gen, and the rest by hand. Every logic signal enters a block through an inverter of its own, and the bridges of the co-simulation stand for the standard cells' outputs with 150 ps edges.

| block | design | current at tt |
|---|---|---|
| bias | beta multiplier on res_high_po with a start-up branch, six cascoded 1 uA sinks (one for each OTA, CMFB, buffer and preamplifier); bias_ok needs its own current and bg_ok | 3.6 uA |
| bandgap | current-mode bandgap on the vertical PNPs; sinks a 1 uA reference (a bandgap voltage over res_high_po) from the trim DAC; bg_ok needs its current and a supply above about 1.5 V | 6.8 uA |
| vref | res_high_po ladder, vcm = 0.40 VDD and vmid = 0.50 VDD, MIM decoupled | 2.0 uA |
| chopper_in | series switch on inp (det_on), matched always-on switch on inn, short_in from chip-side inp to inn, four transmission gates | in stage1 |
| ota_fc | folded cascode with a pfet_01v8_lvt pair, NMOS folding sinks, a separate CMFB sink pair and cascodes; every size is an instance parameter, and the defaults are stage 2's (pair W/L 200/2, wide folding sinks of W/L 70/18 for headroom on its swing, top sources of 160 um2) | in the stages |
| cmfb | two degenerated pfet_01v8_lvt pairs against vcm, mirrored 1:1 into the OTA's CMFB sink pair, with 0.2 pF from each output to cmc that feeds forward past the sinks' gate pole; sizes are instance parameters as in ota_fc | in the stages |
| stage1 | chopper_in, 104 units of 100 fF a side for Cin1, one for Cf1 (top plates on the summing nodes), PMOS pseudo-resistors, lvt reset switches and no load capacitors on its outputs, so a high-resistance detector settles fast through the summing nodes; its OTA has a 40 uA tail, a pair of W/L 320/2 and quiet folding sinks of W/L 39/20 at about 0.35 V of Vdsat, and its CMFB sinks of W/L 4.9/20 run at the sinks' density, behind 300 kOhm of degeneration (doc/noise_budget.md); drawn in layout/stage1.tcl | 57.9 uA |
| stage2 | Cin2 of 10 units, Cf2 of one unit plus nine switched at their output plates (top plates on the summing nodes), 0.6 pF on each output for the CMFB loop and 1 pF across them; its OTA keeps the wide sinks with a 10 uA tail and a pair of W/L 50/2 | 26.4 uA |
| phasegen | non-overlapping chopper phases (22.4, 29.5 and 17.4 ns at tt, ss_cold and ff_hot), held back 90, 113 and 71 ns behind the sampling switch that closes at the same clk edge, break-before-make bank controls, and the buffered track signal | dynamic |
| sh_demod | two banks of two 1 pF capacitors, lvt transmission gates; each stage-2 output line reaches its four sampling switches through 4.0 MOhm of res_high_po (20 legs), bypassed while track is high (doc/demodulator.md) | 0 |
| buf_miller | nfet_01v8_lvt pair (W/L 640/1) on 5 uA tails degenerated by 87 kOhm of res_high_po, mirror load of W/L 40/4, a 10 uA output stage, Miller capacitor of 2 pF with a nulling resistor of about 45 kOhm | 20.8 uA |
| trim_dac | 128 units of 15.2 nA (127 code units and the half unit), each its own pfet_01v8 of W/L 4/20, mirrored from a diode of 65 units. Code 1000000 with the half cell on is the balanced DAC, so the final codes span +-63.5 steps about zero (doc/trim_dac.md) | 2.9 uA |
| comp_pre | nfet_01v8_lvt pair (W/L 40/1) with res_high_po loads, gain 12.6 at tt (model bench) | 10.1 uA |
| strongarm | StrongARM latch with a NAND set-reset latch | dynamic |

The currents are each block's own supply current at tt with the logic's outputs held as they stand while out is read and the chopper held in one phase (`make block_currents`, commit d544a68, stage 1 extracted, 130.5 uA in all). One slice (stage1, stage2, phasegen, sh_demod, buf_miller, trim_dac, comp_pre and strongarm) draws 118.1 uA of it, against the 130 uA that two slices need within 270 uA, and the shared bias, bandgap and vref 12.4 uA. The channel bench's transient reads a few uA more, from the switching. The non-overlap and the chopper's delay are from `make phasegen_overlap` (commit 2bd2ba6, schematic), and the preamplifier's gain from the model bench at tt (`make model-params`, commit 0d86980). The bias is constant-gm, so its sinks move with the corner, and the stage currents with them. The trim step is a DAC unit times the buffer's degeneration, and both come from res_high_po of the same width, so the step holds over corners.

## Calibration

rtl/habchop_ctrl.sv divides clk by 16. chop is high for counts 0 to 7, sa for counts 2 to 7 and sb for counts 10 to 15, so each window is six clk periods (18.75 us) long, opens two clk periods after the chopper edge and closes at the clk edge at which the phase flips. phasegen holds the chopper's switches back by about 90 ns at tt, far more than the 25 ns of skew that the flow allows the logic's outputs, so each window is closed before the chopper moves. bank toggles at count 1, after sb closes, and the strobe is high at count 9, outside the windows and the bank swaps. Its reset is asynchronous while en or bias_ok is low, and every register clears to zero, which is the reset state (outputs that rest high are taken inverted). In reset sa, sb and track are high, so the sampling bank's plates sit on stage 2's outputs and none floats at the DC operating point. After the reset is released on clk, the sequence is:

| chopper period | action |
|---|---|
| 0 to 1 | detector off (det_on low), inp shorted to inn (short_in), both stages in reset, g20 forced, trim 1000000, track high |
| 2 | rst1 released, rst2 two clk periods later; track stays high through period 3, so each bank's first window tracks fully |
| 4 to 17 | seven bits, MSB first, two periods a bit, half cell on; the strobe falls in the bit's second period at count 9 and the bit is decided at count 11; a bit is kept while the comparator finds out at or below ref |
| 18 | done, short_in low, det_on high, half off; the code is held until the next reset |

done rises 16 periods (0.8 ms) after the release, 0.906 ms after en. The first search after a reset always runs at 60 dB. With g60 low, the logic sees at the end of period 17 that the search ran at the other gain and restarts at once: rst2 is pulsed for two clk periods, the code goes back to 1000000, track is high again for two periods, and the sequence repeats from period 2 at 40 dB, so done and det_on rise exactly once, 1.706 ms after en. g20 is always the gain of the search, so it never moves while done is high. Once done is high, done falls at the clk edge at which the synchronised g60 differs from the gain of the last search (so the detector is off and the input shorted again), a new search starts at the next count 15, and done rises again 16 periods later. done is therefore never high at a gain other than that of its code. trim_end rises with done when the search whose code is kept had all its decisions the same way, so its code is 0000000 or 1111111, and stays high until the next reset. A restart clears the range-end flag of the search it throws away. In ngspice the logic runs in d_cosim, built by `ngspice vlnggen` from rtl/habchop_cosim.v, a wrapper with one input vector {g60, comp, bias_ok, en, clk} and one 21-bit output vector.

## Layout

The first stage (chopper_in, ota_fc, cmfb, Cin1 and Cf1 with the pseudo-resistors and reset switches) is drawn by one Magic script, layout/stage1.tcl, from the kit's device generators. `make layout` runs it and writes build/layout/stage1.gds, and signoff/stage1.toml checks it with Magic's full DRC, the kit's KLayout deck and netgen LVS, then runs the two phase-margin rows on the extracted netlist.

![first stage](doc/stage1_layout.png)

The MIM array sits in the middle. Its 16 columns of 13 units are in ABBA order and antisymmetric about the axis, so both sides have their centroid on it, and Cf1 sits under the two centre columns. A ring of dummy units tied to vss surrounds the array. The top plates carry sump and sumn on metal5 down the axis, the bottom plates carry mp and mn on metal5 out to the sides, and a grounded metal2 plate lies under the summing-node tracks. The OTA and CMFB are below the array and the chopper is above it. The input pair is ABBA over BAAB in parts of five fingers, with a dummy at each row end, and the folding sinks, top sources, cascodes, CMFB sinks and CMFB pairs each sit side by side or interdigitated with dummies. The pseudo-resistors and reset switches have wells of their own, and only vss taps the substrate.

Every size is an entry of the table at the top of the script, so a schematic change shows up in LVS at once.

## Layout of the tree

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; stage1, stage2 and habchop are the levels above the leaf cells |
| cells/gen/ | generators of the three cells with long rows of repeated devices (trim_dac, phasegen, sh_demod); `make cells` rewrites them |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and the command benches (loop splices, model, drift, flow, block currents, noise_fold reader); benches/model holds the model bench's block, switch and path decks, and benches/logic the logic's testbench, its behavioural channel and the reset test |
| model/ | the channel model, its spectra and its calibration over mismatch draws |
| flow/ | the stock flow's design configuration, constraints, timing script and activity testbench of the logic |
| layout/ | the Magic script that draws the first stage, and the script of its picture |
| signoff/ | the two configurations (habchop.toml of kind models, stage1.toml of kind analog), the locked rows (a copy of the lock) and the pending list |
| records/ | the configurations and make targets of the records outside sign-off |
| logic/ | the make targets of the logic's benches and flow |
| tests/ | pytest cases of the measurement code, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, model, demodulator, trim DAC, detector and crossings records, design review table, design failures, and the plots with their script (doc/plots.py) |
