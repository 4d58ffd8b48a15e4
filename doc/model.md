# Channel model

model/habchop_model.py writes the channel as a handful of equations: the gain of both stages from their capacitors and loop gains, the demodulator's hold, the trim step and span, the offsets that the calibration sees, the ripple and the noise. It reads its parameters from a JSON file that the command bench `model` (benches/model.py) writes at one corner, from block runs through the PDK header and the netlists that `signoff` supplies. The bench then runs its own short transistor run of the signal path and prints `gain_error_db`, the distance between the two gains, which the specification holds to 0.3 dB at every corner.

The block, switch and path runs are plain decks under benches/model (blocks.sp, switches.sp, path.sp). Each includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST as signoff sets them, $MODEL_CELLS for the cells the netlist lacks, and a few files that benches/model.py writes into the run folder for the parts that depend on the netlist (each stage's OTA and CMFB with its sizes and load, the copies of the switches on the summing nodes, their probes, the hold windows' measures and the path run's stimulus on the logic's counts), reached as $MODEL_OTAS, $MODEL_PARTS, $MODEL_OP, $MODEL_DRIVE, $MODEL_READS, $MODEL_SWEEPS and $MODEL_STIMULUS. With those variables set to the files of a run folder, each deck runs by hand with `ngspice -b`.

ota_fc and cmfb take their sizes from instance parameters, and each stage sets its own on its `xota ... ota_fc` and `xcmfb ... cmfb` lines. The bench reads those lines from cells/stage1.spice and cells/stage2.spice and writes one OTA with its CMFB for each stage into $MODEL_OTAS (xota1 and xocm1 for stage 1, xota2 and xocm2 for stage 2), with the stage's own load on each output. An instance that sets no parameter takes the cell's defaults. The bench stops when a stage places no OTA or CMFB or more than one, when an instance has the wrong node count, sets a parameter that the cell does not declare or sets one to something that is not a positive number, or when the CMFB's load_w and load_l differ from the OTA's cmsink_w and cmsink_l. The netlist reader cannot flatten cells with parameters. The capacitor and switch counts need neither cell's inside, because the OTA's gate capacitance is measured in the block run, so both flatten as empty cells. The bench checks first that neither has a capacitor, drain or source on a port that a stage ties to a summing node or a pseudo-resistor midpoint.

The model refuses a parameter file that is missing, is not JSON, lacks a key or holds a value that is not a number, with a message and exit code 1. The bench stops the same way when a simulation, a measure or a netlist read fails, or when a parameter leaves its sane range.

## Gain

Each summing node is a half circuit. We sort every capacitor on it by what its far plate connects to. A capacitor to the opposite side's input or output works against the signal, and one to the other summing node loads the node twice, because that node moves the other way:

    Cin  = C(sum, in) - C(sum, in')
    Cf   = C(sum, out) - C(sum, out')
    Ctot = C(sum, in) + C(sum, in') + C(sum, out) + C(sum, out') + 2 C(sum, sum') + C(sum, ground) + Cgate
    beta = Cf / Ctot
    G    = (Cin / Cf) (1 - Gleak t / Cf) / (1 + 1 / (A beta))

A stage's gain is the mean of its two half circuits. At 20 dB the nine switched units of Cf2 are parked at vcm, so they count as ground. The pseudo-resistors and reset switches across Cf make a high-pass, so a point t past the middle of the chopped half period loses Gleak t / Cf. Gleak is the large-signal conductance of those switches at the stage's output swing, and A is the OTA's gain over that swing. Each stage also settles as a single pole at beta times the OTA's gain-bandwidth, so at a time t after the chopper edge it has reached 1 - exp(-2 pi beta GBW t) of G.

The demodulator does not take a point sample. Each hold capacitor charges through the window resistors while its window is open, so what it keeps of the output at time t decays as exp(-(t_close - t) / RC) to the window's close. We weight the gain of both stages with that kernel over the window:

    G12 = sum over the window of k(t) G1(t) G2(t),   k(t) = exp(-(t_close - t) / RC) / sum of the same

The window's times come from the logic, rtl/habchop_ctrl.sv. sa is high for counts SA_FIRST to SA_LAST (2 to 7) and the chopper phase flips on the rising clk edge that enters counts 0 and 8, so the window opens 2 clk periods (6.25 us) after the chopper edge and closes at the next one, which phasegen holds back by about 90 ns at tt. The bench reads SA_FIRST, SA_LAST, SB_FIRST, SB_LAST and BANK_COUNT, and it stops if the chopper register is neither `chop <= ~count_next[3]` on the rising clk edge nor `chop <= ~count[3]` on the falling one, if sb does not open 8 counts after sa, or if a window or the bank swap would cross a chopper edge.

The demodulator's bottom plates sampled the negative output, half a signal below the common mode, and are dragged to the buffer's virtual ground at xn. Their charge adds to the held value, and the buffer closes the loop through the bank:

    Ghold = (1 + Cbottom / (2 Cbank)) / (1 + 1 / (Abuf Cbank / (Cbank + Cbottom + Cxn)))

The channel's gain is G12 Ghold. For the extracted first stage at tt this is 40.21 dB, 19.87 dB and +0.015 dB (model bench at tt, commit df2cba3). The capacitor ratio of stage 1 is 103.3 rather than 104. On each side Magic finds 573 fF of wiring alongside the 104 units of Cin1 and 6.6 fF across Cf1, and the reset switch and pseudo-resistors add about 1 fF more across Cf1. The two sides' ratios differ by 0.8 %, from the cross capacitors of the array. The loop gain of 42 dB costs another 0.07 dB.

## Trim, offset, ripple and noise

A code step moves two DAC units from one side of the buffer's input pair to the other. The bench measures the unit current (the DAC's steered current over its unit count) and the transresistance from tl to out in unity gain, so the step at the input is 2 Iunit Rtrim / G, and each range end is 63.5 steps of the seven-bit DAC.

The offsets are referred to the input by G:

| term | equation | source |
|---|---|---|
| injection offset | Cbottom (vref - vcm) / Cbank | the bank's bottom-plate charge, the same in both banks |
| buffer offset, sigma | sqrt(2 sVpair^2 + Rtrim^2 (2 gmload^2 sVload^2 + 2 gmtail^2 sVtail^2)) | mirror and split tails act as currents through the degeneration |
| comparator offset, sigma | sqrt(2 sVpre^2 + 2 sVlatch^2 / Apre^2) | preamplifier pair, and the latch pair behind its gain |
| DAC unit, sigma | gm / I sVunit | each unit of W/L 4/20 on its own |

Each sV is the kit's threshold matching constant over the root of the device's area, read from the PDK's global model file that the header includes. The devices are found by their nets in the cells' schematics, and their gm comes from the block run's operating point.

The ripple is the step at out when a bank's top plates, which left stage 2's positive output at vcm plus half the signal, meet out at vref plus the whole signal, before the buffer recovers: Ctop |vref - vcm + u/2| / (Cload + Ctop). It recurs once a period and decays with the buffer's closed-loop time constant, which sets its lines.

The noise at the input is the noise of stage 1's OTA times the first stage's noise gain Ctot / Cin, plus the thermal noise of the chopper's switches. The OTA's white floor and 1/f corner come from a .noise run of stage 1's OTA with stage 1's sizes and load (the density at 100 kHz, and the excess at 100 Hz), and its flicker at 20 kHz is the excess of the density simulated at 20 kHz over that floor. Its flicker falls more slowly than 1/f, so the corner read at 100 Hz would put the density at 20 kHz about 4 % low. The corner still shapes the flicker that reaches a decision. The switches come from a .noise run of chopper_in held in phase c1 with its inputs at 0.15 V, as in the noise bench, and add about 4 nV/rtHz (a series switch and a modulator switch on each side, about 0.95 kOhm in all). Devices are silent in the transient, so the channel bench cannot show what the held output carries, and the model works it out. Each hold capacitor samples its phase through the window resistors for Tw (six clk periods, 18.75 us, read from the logic's SA and SB counts) and starts from what it held two periods before, so each sample keeps beta = exp(-Tw / RC) of the old value. A sample sees the input noise S(f) through both stages' band limits H1 and H2 and the window's kernel

    |K(f)|^2 = |1 - beta exp(j 2 pi f Tw)|^2 / (1 + (2 pi f RC)^2)

The white density that the held output carries at low frequency, referred to the input, is

    S_held = T var_new / (1 - beta)^2,   var_new = integral of S_white |H1 H2|^2 |K|^2 df

and held_noise_ratio is its root over the first stage's white floor. With RC going to zero this is the point sample's sqrt(Bn T), 3.6 at tt for the channel before the window resistors, and with RC large against Tw it falls towards sqrt(T / (2 Tw)) = 1.15.

The band limits H1 and H2 are single poles at beta times each stage's OTA gain-bandwidth, and each stage's OTA run carries that stage's load, read from the netlists. Each output carries the stage's own capacitors to fixed nets, twice any capacitor across both outputs, and the wire at the level above (15 fF in cells/habchop.spice). Stage 1's outputs also drive stage 2's input units, whose far plates sit on stage 2's summing nodes and count whole. Stage 1's load is its 1 pF MIM to vss and the extracted wiring, 40 fF across its outputs counted twice, stage 2's ten input units and the wire, 2.17 pF at tt. Stage 2's is its 0.6 pF to vss, twice the 1 pF across its outputs and the wire, 2.63 pF at tt. The feedback capacitors set beta instead, and the OTA's and CMFB's own capacitors are part of the measured gain-bandwidth. Because the extracted first stage is flat, its CMFB feed-forward units (outp and outn to cmc) show up in it, and the bench leaves out every capacitor to a net that only the OTA and CMFB touch. The block run measures the MIM capacitance of the corner itself, so the OTAs are loaded at the kit's typical MIM value, and the model scales each gain-bandwidth to the stage's load at the corner. Stage 2's pole is then at 371 kHz at tt, 293 kHz at ss_cold and 476 kHz at ff_hot. A comparator decision sees half the difference of the A and B samples half a period apart, so the 1/f part passes sin^2(pi f T / 2), and the bank memory adds 1 / |1 - beta exp(-j 4 pi f T)|^2. Its rms, with the preamplifier's noise over the channel gain, is decision_noise_uv. RC is measured on a block run of sh_demod: bank 0 samples phase A with track low, and the series impedance of that loop, driven differentially at 10 kHz, gives R and C.

## Noise that out delivers

What out delivers at 60 dB, referred to the input, has two parts. The first stage's white floor Fw reaches out times the held-output ratio r. Its flicker at the chopper frequency, Ff, is demodulated to DC by the window's fundamental, with the weight w = 2 |K(20 kHz)|^2 of the window's kernel normalised to one. The two add as

    delivered = sqrt((Fw r)^2 + w Ff^2)

For a plain window of 6 of the 16 clk periods w is 2 sinc^2(f Tw) = 1.23. The window RC weights the end of the window more, which narrows the kernel, so w is 1.39 to 1.53 with the measured RC. We use the kernel with its RC, because r comes from the same kernel, and the bench prints both (flicker_weight and flicker_weight_plain). Fw is the white floor of stage 1's OTA times the noise gain, with the chopper's switches added, and Ff is the OTA's excess over its floor at 20 kHz times the noise gain, both from the block runs at the corner. The project row delivered_noise holds the figure to the specification's 30 nV/rtHz at every corner.

The figures are from `signoff sim signoff/habchop.toml model --corner X --samples 0` at commit 2d5ac50 (model, parameters from the extracted first stage and the schematics of the other blocks, each stage's OTA with its own sizes):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| first stage's white floor Fw (white_nv_rthz) | 16.37 nV/rtHz | 15.47 nV/rtHz | 16.66 nV/rtHz |
| of which the chopper's switches (switch_nv_rthz) | 3.94 nV/rtHz | 3.57 nV/rtHz | 4.29 nV/rtHz |
| its flicker at 20 kHz, Ff (flicker_20k_nv_rthz) | 8.12 nV/rtHz | 8.09 nV/rtHz | 8.09 nV/rtHz |
| floor with flicker at 20 kHz (noise_nv_rthz) | 18.27 nV/rtHz | 17.46 nV/rtHz | 18.52 nV/rtHz |
| window RC, beta | 6.67 us, 0.060 | 8.01 us, 0.096 | 5.37 us, 0.031 |
| held-output ratio r (held_noise_ratio) | 1.345 | 1.265 | 1.461 |
| flicker weight w (plain window) | 1.448 (1.230) | 1.393 (1.230) | 1.526 (1.230) |
| delivered density (delivered_nv) | 24.08 nV/rtHz | 21.77 nV/rtHz | 26.30 nV/rtHz |
| held-output ratio at 40 dB (held_noise_ratio_g40) | 1.357 | 1.277 | 1.474 |
| decision noise (decision_noise_uv) | 2.25 uV | 1.95 uV | 2.53 uV |

delivered_noise meets the specification's 30 nV/rtHz at every corner, with 3.7 nV/rtHz to spare at ff_hot. At commit df2cba3 the model ran stage 1's OTA with stage 2's sizes and read a floor of 22.1 to 24.1 nV/rtHz and a delivered density of 30.5 to 37.4 nV/rtHz. The first stage's own sizes (a 40 uA tail and quiet sinks) bring the floor down to 15.5 to 16.7 nV/rtHz. The held-output ratio moved little (1.358 to 1.345 at tt, 1.469 to 1.461 at ff_hot). Stage 1's band limit is now 164 kHz at tt (127 kHz at ss_cold, 215 kHz at ff_hot), from its OTA on its own load, and stage 2's is 371 kHz at tt, from its OTA run on its own load rather than scaled from 1.015 pF. At 40 dB stage 2's gain is 1 and its feedback factor about ten times larger, so its band limit no longer narrows the noise, and r is about 1 % higher than at 60 dB.

### The floor against the first stage's .noise

The noise bench holds the first stage in one static chopper phase and reads its input-referred density at 20 kHz, vn_nv, with stage 2 and a sampling capacitor as its load. The model's noise_nv_rthz is the same quantity, built from the block runs:

| corner | model, noise_nv_rthz (model bench) | .noise, vn_nv (noise bench) | difference |
|---|---|---|---|
| tt | 18.27 nV/rtHz | 18.27 nV/rtHz | -0.02 % |
| ss_cold | 17.46 nV/rtHz | 17.53 nV/rtHz | -0.43 % |
| ff_hot | 18.52 nV/rtHz | 18.49 nV/rtHz | +0.17 % |

The model figures are from the runs above, and the .noise figures from `signoff sim signoff/habchop.toml noise --corner X --samples 0` on the extracted first stage at commit 7d3b284 (ss_cold at 2d5ac50; the first stage, stage 2 and the bench are the same at both). With each stage's OTA split out but without the switches and with the flicker extrapolated as 1/f from 100 Hz, a model bench run at tt read 17.13 nV/rtHz, 6.2 % low. The OTA's density at 20 kHz on that run was 15.24 nV/rtHz against 14.64 from the 1/f fit, which made 4 % of the gap, and the chopper's switches (3.9 nV/rtHz in quadrature) the rest.

## Parameters

| parameter | source |
|---|---|
| MIM area capacitance and edge | .ac of two single MIM units (6.92 and 22.21 um) at the corner |
| Cin, Cf, cross, partner and ground capacitance of each summing node | MIM devices and wiring capacitors counted by their nets in the netlist that `signoff` supplies (stage 1 extracted and flat, stage 2 its schematic), the pseudo-resistor midpoints folded into their neighbours |
| junction and overlap capacitance of the switches on the summing nodes | .ac of a copy of each such device, found by its nets, at its operating point |
| large-signal conductance of the feedback switches | DC sweep of one side's switches from -0.3 to 0.3 V |
| OTA gain, gain-bandwidth, gate capacitance, for each stage | .ac of ota_fc with cmfb in open loop (held by 1 GOhm), with the stage's own sizes from its instance lines and its own load on each output |
| stage 1's load | its capacitors on outp and outn to fixed nets, twice those across, stage 2's input units and the wires of cells/habchop.spice, counted by their nets |
| stage 2's load | its capacitors on outp and outn to fixed nets, twice those across, and the wires of cells/habchop.spice on its outputs, counted by their nets |
| OTA gain over the output swing, for each stage | DC sweep of the same OTAs with their outputs held up to 0.5 V apart |
| OTA white noise, 1/f corner and density at 20 kHz | .noise of stage 1's OTA |
| chopper switches' noise | .noise of chopper_in held in phase c1, read at 20 kHz |
| bank capacitance, bottom-plate, top-plate and xn capacitance | .ac of sh_demod with bank 0 in hold, driven from out, then from xn, then with the bank open |
| buffer gain and gain-bandwidth | .ac of buf_miller in open loop with 10 pF |
| trim transresistance | .ac of buf_miller in unity gain with a test current into tl, DAC at 1000000 with the half cell on |
| window RC of the demodulator | .ac of sh_demod with bank 0 sampling phase A through its window resistors, track low |
| window length and opening | SA_FIRST, SA_LAST, SB_FIRST and SB_LAST of rtl/habchop_ctrl.sv, and its chopper register on the rising clk edge, times the clk period |
| DAC unit current and gm | .op and .ac of trim_dac (steered current, and the reference diode's conductance) |
| preamplifier gain and noise | .ac and .noise of comp_pre on the latch's inputs |
| threshold matching constants | the kit's global model file |

## Gain against the transistors

The bench's transistor run holds stage 1 (extracted), stage 2, phasegen, sh_demod, buf_miller, trim_dac at 1000000 with the half cell on, and the references, with every logic signal from a bench source through 1 kOhm. The 0.32 mV detector response reaches the input through the 5/1.2 um channel as in the channel bench. The demodulator runs as built, with its window resistors. chop, sa, sb and bank follow the logic's counts (the chopper phase flipping as the count enters 0 and 8, sa at 2 to 7, sb at 10 to 15, the bank swap at count 1), which benches/model.py reads from rtl/habchop_ctrl.sv and writes into the deck as $MODEL_STIMULUS.

The resets are released before the chopping starts. The input is + for chopper periods 0 to 3 and - for periods 4 to 7, and track is high in the first two periods of each sign, so the first window of each bank tracks fully, as after a release of the stages. Each bank is read in the period after its second averaged window, 20 to 45 us into the period, when it remembers beta of a tracked sample of its own sign and nothing of the other. The gain is the mean held step over the four holds, and a drift after the resets cancels between the banks. A run is 456 us of transient.

The figures are from `signoff sim signoff/habchop.toml model --corner X --samples 0` at commit 2d5ac50, where stage 1 is its extracted netlist and each stage's OTA runs with its own sizes:

| corner | model (model_gain_db) | transistors (dB) | gain_error_db | bank A, bank B (dB) |
|---|---|---|---|---|
| tt | 60.087 | 60.071 | 0.016 | 60.072, 60.071 |
| ss_cold | 60.099 | 60.073 | 0.027 | 60.072, 60.073 |
| ff_hot | 60.044 | 60.043 | 0.001 | 60.058, 60.027 |

At commit df2cba3, with stage 2's sizes in stage 1's OTA run, the model read 60.094, 60.094 and 60.067 dB and the transistors 60.085, 60.075 and 60.071 dB at tt, ss_cold and ff_hot. Each run takes about 150 to 190 s of CPU.

On the earlier bench, with track high and two-clk windows at counts 5 to 6 and 13 to 14, the transistor run read 60.076, 60.056 and 59.959 dB, and the model took its gain at the close of a five-clk window. The windows now open 4.69 us after the chopper edge, by which time both stages have settled. The weighting raises the model's gain by 0.001 dB at tt and ss_cold and 0.011 dB at ff_hot against a point at the window's close, because the feedback switches' leak tilts each half period down and the kernel also weights earlier points.

The same holds give the offset at code 1000000 with the half cell on: -1.54, -1.17 and +0.79 uV at tt, ss_cold and ff_hot. The model's static term (injection_offset_uv) accounts for +0.83, +0.57 and +1.03 uV of it. The rest is not in the model, and the search removes it with everything else in its range.

The same runs print the trim step and span of the seven-bit DAC (2.98 and 189.2 uV at tt, 3.01 and 190.9 uV at ss_cold, 2.94 and 186.8 uV at ff_hot) and the model's ripple (1.20, 1.04 and 1.25 mV), which leaves out how far the buffer recovers within the peak.

## Output spectra

`make model-spectra` reads the parameter file of a model bench run at tt (by default `signoff sim signoff/habchop.toml model --corner tt --samples 0 --out build/model/tt`, made when it is missing) and draws doc/model_spectra.png. The figures below are from the run at commit 2d5ac50 (model, parameters from the extracted first stage and the schematics of the other blocks at tt).

![output spectra](model_spectra.png)

| figure | value |
|---|---|
| white noise at the input, stage 1's OTA times the noise gain and the switches | 16.4 nV/rtHz |
| 1/f corner of the OTA | 3.3 kHz |
| window RC of the demodulator, window | 6.67 us, 18.75 us (beta 0.060) |
| held-output white density over the floor | 1.34 |
| without chopping, at out, 10 Hz and 100 Hz | 299 and 96 uV/rtHz |
| held output, at out, below 1 kHz | 22 uV/rtHz |
| ripple lines at 20 kHz to 180 kHz, at out | 10 uV peak each |

Chopping removes the 1/f rise, which would reach 299 uV/rtHz at out at 10 Hz. The held output is flat at 22 uV/rtHz, 1.34 times the white floor, because each hold capacitor averages its half period through the window RC instead of taking a point sample of the stages' whole noise bandwidth. The ripple's step of 1.2 mV lasts only the buffer's time constant, so its lines are small and flat. At commit 7dc0fc9, with five-clk windows and stage 2's sizes in stage 1's OTA run, the held output read 34 uV/rtHz.

## Calibration over mismatch draws

`make model-mc` reads the same parameter file and runs the power-up calibration over 1,000 draws with seeds 1 to 1000. Each draw takes the offset before trim from the injection offset and a buffer offset, every one of the 128 DAC units from its own mismatch, and a comparator offset, all with the sigmas above. The search is the logic's: seven bits MSB first with the half cell on, a bit kept while out is at or below ref, and the half cell off after the last bit. It runs once with the decision noise (2.2 uV rms at the input, one independent draw for each bit) and once without it, as the transient sees it.

![offset after trim](model_offset_after_trim.png)

| figure (input-referred, model at tt, commit 2d5ac50) | with decision noise | without |
|---|---|---|
| offset before trim, sigma and worst | 9.5 and 29.9 uV | 9.5 and 29.9 uV |
| codes found | 54 to 74 | 54 to 74 |
| offset after trim, sigma | 2.4 uV | 1.5 uV |
| offset after trim, worst | 7.3 uV | 5.2 uV |
| yield against the specification's 20 uV | 100 % | 100 % |

Every draw ends within 20 uV with the decision noise counted, and the worst at 7.3 uV, against at least 99.9 % and at most 15 uV. At commit 7dc0fc9, with 3.3 uV of decision noise, the worst was 9.4 uV. The same record on the six-bit channel with its point-sampling demodulator read 98.9 % and 34.0 uV, with 9.8 uV of decision noise. Two things moved it: the held output's noise fell to a third, and the buffer's offset (now 5.7 mV sigma at out, from the larger mirror load) and the smaller step leave less to trim.

## Planted faults

tests/faults/window_resistor_bypassed.patch swaps the gates of the bypass switch across the inp line's window resistor, so it conducts whenever track is low. The model's block run of the sampling loop then reads an RC of 2.58 us at ff_hot in place of 5.37 us, and held_noise_ratio reads 1.93 against at most 1.6 (`signoff sim signoff/habchop.toml model --corner ff_hot --samples 0` on a patched copy of commit 8072e8f; 1.97 on commit ae23516, before stage 2's band limit took its own load).

tests/faults/cf2_unit_doubled.patch draws the fixed Cf2 unit of stage 2 at twice its area (9.79 um on a side). Stage 2 is simulated from its schematic, so the patch reaches every bench. `signoff run CONFIG --only faults` on 2026-12-22, where CONFIG holds only the corners, the model bench, the project row model_gain_predicted (59 to 61 dB) and the fault, ran the row on a clean copy (60.05 to 60.09 dB) and on the patched one:

| corner | model (dB) | transistors (dB) | gain_error_db |
|---|---|---|---|
| tt | 54.24 | 54.23 | 0.007 |
| ss_cold | 54.30 | 54.28 | 0.015 |
| ff_hot | 54.15 | 54.14 | 0.016 |

The model's gain leaves 60 +-1 dB at every corner, so the row catches the slip, while gain_error_db stays small because the transistors fall with it.

tests/faults/stage1_wide_sinks.patch leaves stage 1's `xota` and `xcmfb` lines without parameters, so the first stage falls back to stage 2's sizes (the cells' defaults) and its layout follows. The model reads those lines, so its stage-1 OTA run takes the defaults too. On a patched copy of commit ac0ef8f, with its layout redrawn (`signoff sim signoff/habchop.toml model --corner X --samples 0`), the model reads:

| corner | floor with flicker (noise_nv_rthz) | delivered_nv | clean copy |
|---|---|---|---|
| tt | 27.05 nV/rtHz | 34.81 nV/rtHz | 24.08 nV/rtHz |
| ss_cold | 25.51 nV/rtHz | 30.95 nV/rtHz | 21.77 nV/rtHz |

delivered_noise misses its 30 nV/rtHz at both corners, while the noise row alone still passes with this stage, so the fault is caught by the row it is aimed at. Before the model read the instance lines, it ran every OTA with the defaults, so its noise figures could not tell the patched stage from the clean one.
