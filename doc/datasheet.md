# habchop datasheet

habchop reads out an antenna-coupled NMOS plasma-wave detector on SKY130. The detector's DC response, a few hundred microvolts, is chopped at 20 kHz, amplified by two capacitive-feedback stages (40 dB, then 20 or 0 dB), demodulated by a two-bank sample-and-hold and driven onto 10 pF by a Miller buffer, so out sits at ref plus 1000 (or 100) times the input. At every enable the channel disconnects the detector, shorts its own input and runs a 7-bit successive-approximation search on a trim current in the buffer's input pair, until out sits on ref. On a noiseless die this leaves the offset within half a trim step (1.5 uV at the input at 60 dB) plus the comparator's offset over the gain. Each decision also sees the held output's noise, 2.0 uV rms at the input at tt in the model, so over 1,000 model draws the offset after trim has a sigma of 2.4 uV and a worst of 8.6 uV (see Offset over mismatch and noise). What out delivers is at most 25.0 nV/rtHz at 20 kHz referred to the input at every corner (model, see Noise), against the specification's 30.

![output during calibration and after a gain change](channel_transient.png)

The plot is the gain-change record at tt (`make gain_switch`, commit 477b049, extracted first stage), drawn by doc/plots.py on the earlier six-bit design with its point-sampling demodulator: the 60 dB search, the readout, g60 falling at 1.6 ms and the 40 dB search. It was not redrawn on this design.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | one supply for the analog blocks and the logic |
| inp | input | detector drain, through the detector's channel |
| inn | input | detector reference node |
| clk | input | 320 kHz, 16 times the chopper rate |
| en | input | enable, active high. The logic is held in reset while en or the internal bias_ok is low |
| g60 | input | gain select, 1 for 60 dB and 0 for 40 dB |
| out | output | ref plus the amplified input |
| ref | output | the reference for out, at half the supply |
| done | output | high once a calibration has finished |
| trim_end | output | high with done when a search since the last reset ran into a range end of the trim (code 0000000 or 1111111), held until the next reset |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| DC level of inp and inn | vss to 0.3 V |
| detector channel resistance | at most 0.5 MOhm (measured up to 1.1 MOhm on the earlier design, see The 40 dB mode and the earlier records) |
| clk | 320 kHz, edges of a few ns through up to 1 kOhm |
| load on out | 10 pF |
| load on ref | see The ref pin |

## Calibration

The logic divides clk by 16 into the chopper phases, the two sample windows of the demodulator (counts 2 to 7 and 10 to 15, each closing at the clk edge at which the chopper phase flips, whose switches phasegen holds back by about 90 ns), the bank swap (count 1) and the comparator strobe (count 9). Its reset is asynchronous and lasts while en or bias_ok is low, and bias_ok waits for the bias current, the bandgap and a supply above about 1.5 V. In reset the detector is off, the input is shorted, both stages are held in reset, the code is 1000000, and track keeps each window's resistor bypassed. After the reset is released on clk:

| chopper period (50 us) | what happens |
|---|---|
| 0 to 1 | detector off, input shorted, both stages in reset, gain forced to 60 dB |
| 2 | stage 1 leaves reset, stage 2 two clk periods later; each bank's first window after the release tracks fully (through period 3) |
| 4 to 17 | seven bits, MSB first, two periods a bit, with the half-step cell on; a bit is kept while the comparator finds out at or below ref |
| 18 | done rises, the detector is connected and the half-step cell goes off |

done rises 0.906 ms after en (16 periods from the release and the synchroniser). The code is held until the next reset, so the integrator re-enables the channel to calibrate again, for example after a large change of temperature.

The first search after a reset always runs at 60 dB. With g60 low at enable the 40 dB search follows at once, and done and det_on rise exactly once, 1.706 ms after en. Once done is high, done falls at the clk edge at which the logic sees a g60 that differs from the gain of the last search, before the gain moves, so done is never high at a gain other than that of its code. The detector is disconnected and the input shorted, the new search starts at the end of the chopper period (stage 2 is reset for two clk periods, the code returns to 1000000), and done rises again 0.8 ms later.

A search whose decisions all went the same way may have run off a range end, so trim_end rises with done and stays high until the next reset. A die whose offset falls within the end code's own step raises it too, and its residual is then inside the offset row. trim_end describes the code that is kept: with g60 low at enable a range end in the 60 dB search, whose code is thrown away, does not raise it.

The held output settles geometrically after a change at the input: each sample keeps a share beta of the old one (0.10 at tt, 0.15 at ss_cold, model bench in the CI run below), so readings of out are within 0.1 % of a step at the input 8 periods (0.4 ms) after it at every corner by beta alone (demodulator block deck, doc/demodulator.md, which also gives the stages' own high-pass tail of up to 0.26 % at ff_hot). The channel bench reads the offset from the fifth period after done and the output from the eleventh period after the source's step. The same memory sets the output bandwidth. With the transfer (1 - beta) / (1 - beta exp(-j 4 pi f T)) of the bank memory, the window's average and the hold over a period, the held output is 3 dB down at about 5.6 kHz at tt, 4.0 kHz at ss_cold and 7.7 kHz at ff_hot (calculated from the model bench's beta in the CI run below and the 18.75 us window). A sensor that must follow faster changes needs a higher chopper frequency.

## Results

Every figure below was printed by the clean-clone CI run of commit 86b3dff on 2026-12-23 (`bash .ci/run` with an empty HOME, `signoff run` on both configurations, its spec rows; SIGNOFF PASS on both). The whole-channel rows use the channel bench's detector of about 3 kOhm (gate 0.9 V), unless a row names 0.5 MOhm. Source: E is the whole channel on transistors with the first stage's extracted netlist and the other blocks' schematics, the logic in d_cosim; X is the extracted first stage alone or with stage 2 as its load; P is the signal path or output stage on transistors with the first stage extracted, without the logic; S is a schematic block; M is the model with parameters from block runs at the corner (first stage extracted); L is the RTL; F is the routed netlist of the stock OpenROAD flow.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| readout (mV) | 285.2 to 359.0 | 322.78 | 323.41 | 319.78 | E |
| gain at 60 dB (dB) | 59 to 61 | 60.08 | 60.09 | 60.05 | E |
| offset after trim (uV) | at most 20 | 0.36 | 0.21 | 2.08 | E |
| offset before trim (uV) | | -2.11 | -1.52 | -3.97 | E |
| offset after trim, 10 mismatch seeds at tt (uV) | at most 20 | 0.07 to 1.83 | | | E |
| calibration time (ms) | at most 2 | 0.906 | 0.906 | 0.906 | E |
| supply current, analog, done high (uA) | at most 300 at tt; project row at most 140 at tt | 132.9 | 94.8 | 186.0 | E |
| noise at 20 kHz (nV/rtHz), .noise estimate of the first stage | at most 30 | 18.27 | 17.53 | 18.49 | X |
| delivered noise density at out, referred to the input (nV/rtHz), project row | at most 30 | 23.10 | 21.04 | 24.98 | M |
| stage 1 phase margin, differential / CMFB (deg) | at least 50 | 107.6 / 73.5 | 107.2 / 77.0 | 108.1 / 69.3 | X |
| stage 2 phase margin, differential / CMFB (deg), worst of the 0 and 20 dB settings | at least 50 | 74.3 / 76.4 | 72.8 / 78.9 | 73.9 / 73.3 | S |
| buffer phase margin, 10 pF (deg) | at least 50 | 70.4 | 71.2 | 66.4 | S |
| bias and bandgap settling after the ramp (us) | at most 100 | 0 / 7.0 | 0 / 11.1 | 0 / 4.0 | S |
| supply at which bias_ok rises (V), project row | 1.45 to 1.62 | 1.478 to 1.514 over the three corners | | | S |
| model gain against the transistors (dB) | at most 0.3 | 0.009 | 0.014 | 0.016 | M |
| model's own gain (dB), project row | 59 to 61 | 60.09 | 60.11 | 60.05 | M |
| held-output noise over the first stage's floor at 60 dB, project row | at most 1.6 | 1.28 | 1.22 | 1.38 | M |
| held-output noise over the floor at 40 dB | | 1.32 | 1.26 | 1.42 | M |
| noise that one decision sees (uV rms at the input), project row | at most 4 | 2.07 | 1.79 | 2.34 | M |
| window RC of the demodulator (us), and beta | | 8.13, 0.100 | 9.75, 0.146 | 6.56, 0.057 | M |
| largest trim step / smaller range end (uV), project rows | at most 5.0 / at least 150 | 3.10 / 194.8 | 3.14 / 198.3 | 3.03 / 190.9 | P |
| largest trim step over 10 mismatch samples (uV), project row | at most 5.0 | | 3.06 to 4.08 | 2.99 to 3.68 | P |
| smaller range end over 10 mismatch samples (uV), project row | at least 150 | | 177.4 to 203.7 | 177.7 to 193.6 | P |
| buffer's least margin over the code range, 10 samples (mV), project row | at least 100 | | 117.3 to 151.1 | 362.5 to 393.1 | P |
| calibration with g60 low at enable (ms), project row | at most 2 | 1.706 | | | E |
| time done spends low after its first rise with g60 low (us), project row | at most 1 | 0.0003 | | | E |
| gain at 40 dB (dB), project row | 39 to 41 | 40.20 | | | E |
| readout shift 8 periods after a 5 mV, 200 us burst (dB), project row | at most 0.1 | 0.012 | | | E |
| gain / offset after trim with a 0.5 MOhm detector (dB / uV), project rows | 59 to 61 / at most 20 | 59.69 / 8.14 | | | E |
| logic bench failures, reset test unknown outputs | 0 | 0, 0 | | | L |
| routing violations, setup / hold slack (ns), slow and fast corners, 5 % derate | 0, at least 0 | 0, 22.39 / 0.158 | | | F |
| drift (uV/C, stretch) | at most 0.3 | 0.012 | | | E, see below |
| ripple (mV, stretch) | below 1 | 0.87 | 0.77 | 0.91 | E |
| ripple with a 0.5 MOhm detector (mV, stretch), records of the tree of commit 7914b25 | below 1 | | 0.73 | 0.88 | E |
| readout with inn at 0.3 V (mV), project row | 285.2 to 359.0 | | 323.39 | | E |
| gain at 1.62 V (dB), project row | 59 to 61 | | | 60.02 | E |

The trim rows' figures come from the trim bench (the whole path at 60 dB with every code forced by .op) and from the DC bench of the output stage, both with the first stage extracted and no logic, so they are labelled P. The drift row's offsets are read with the code found at 27 C through the logic and then applied by bench sources in place of the logic's outputs, at -40, 27 and 85 C, so only its search run has the logic in d_cosim. It runs on the nominal die, whose residual offset is near zero by symmetry, and five mismatch samples read 0.011 to 0.019 uV/C (see Offset over mismatch and noise).

The logic draws 0.95 uW at 320 kHz (OpenSTA on the routed netlist with its own activity, typical corner, the flow bench of the same CI run), about 0.53 uA at 1.8 V, so the channel's estimated total at tt with done high is 133.4 uA. The channel bench's analog figure leaves the logic out, because the d_cosim bridges draw nothing from the supply.

The plot below is of the earlier design (commit 8390265) and was not redrawn.

![gain at the 60 dB setting over the corners](gain_corners.png)

## Trim over mismatch

The DAC is seven bits of pfet_01v8 units of W/L 4/20, 15.2 nA each at tt, steering current between the two sides of the buffer's input pair (doc/trim_dac.md has the arithmetic). Over the kit's mismatch the bandgap's reference moves by about 4.4 % sigma and each unit by 1.6 %, so the nominal step of 3.0 uV leaves room for both at 3 sigma: the largest step stays below 5.0 uV and the smaller range end above 150 uV. A DC bench of the output stage (buffer, DAC and references, every code by .op, referred to the input by the path gain that the trim bench measures) carries 10 mismatch samples at ss_cold and ff_hot in CI, each held to its limit, with the buffer's least margin over the whole code range (figures in Results).

## The 40 dB mode and the earlier records

The 40 dB mode reuses the 60 dB calibration logic, and the trim acts at the buffer, so its code is found against the comparator at the same out-referred offset. Its residual is therefore bounded by half a trim step at that gain (15 uV at the input) plus the comparator's offset divided by 100, and the specification has no row for it. A fine DAC and a comparator with its offset stored would be needed to trim it to a few uV, and neither is built. The channel bench at 40 dB (g60 low from the start, figures in Results) reads the calibration time to the single rise of done, the gain and the residual offset at tt.

The gain-change record (`make gain_switch`) and the detector-resistance sweep (`make detector_sweep`, doc/detector.md) were made on the earlier six-bit design with its point-sampling demodulator (commit 477b049), and their decks have since been moved to the seven-bit sequence and the averaging windows without being rerun. On that design the gain and offset rows held up to a detector resistance of 1.14 MOhm and were both missed at 1.89 MOhm, because the input capacitance of Cin1 settles through the detector. That mechanism is the same in this design, so we still recommend a detector of at most 0.5 MOhm.

## Offset over mismatch and noise

The transient rows hold the offset after trim over the 10 fixed mismatch seeds (see Results), but ngspice devices are silent in transient, so those runs cannot show the noise that each comparator decision sees. The model (doc/model.md, `make model-mc`, parameters from the model bench at tt on commit 2bd2ba6, extracted first stage, one commit before stage 2's CMFB got its 150 kOhm of degeneration; not rerun after it) repeats the calibration over 1,000 mismatch draws, with the DAC units, the buffer, the preamplifier and the latch drawn from the kit's matching data:

![offset after trim over 1,000 model draws](model_offset_after_trim.png)

| figure (input-referred, model at tt) | with decision noise | without |
|---|---|---|
| offset before trim, sigma and worst | 8.7 and 27.2 uV | 8.7 and 27.2 uV |
| offset after trim, sigma | 2.4 uV | 1.5 uV |
| offset after trim, worst | 8.6 uV | 5.5 uV |
| draws within 20 uV | 100 % | 100 % |

Each bit is decided from one strobe, and each decision sees 2.0 uV rms of the held output's noise at tt (model). Every draw ends within 20 uV.

The drift row runs on the nominal die, whose residual offset is near zero by symmetry, so it says little about a real die. `make drift_samples` runs the drift bench on five mismatch samples at tt (commit 5fad768, extracted first stage): the codes found are 65 to 68, the offsets at -40, 27 and 85 C lie between -2.45 and +3.00 uV, and the drift is 0.011 to 0.019 uV/C, against 0.3 uV/C.

## Noise

Devices are silent in an ngspice transient, so the noise figures are estimates. The noise row is from .noise of the extracted first stage in one static chopper phase, with stage 2 as its load, referred to the input: 18.3, 17.5 and 18.5 nV/rtHz at tt, ss_cold and ff_hot (figures in Results). The first stage gets most of the slice's current (a 40 uA tail), and its folding and CMFB sinks run at about 0.35 V of Vdsat, which cuts their gm and so their share of the noise. doc/noise_budget.md splits the floor device by device. `make noise_spectrum` draws the spectrum of the first stage at tt (the plot below is of commit ecf2ab0, on the earlier first stage, and was not redrawn):

![input-referred noise of the first stage](noise_spectrum.png)

What out delivers is more than that floor, because the demodulator samples stage 2's output, which holds the stages' whole noise bandwidth. Each hold capacitor averages its half period through two window resistors of 4.0 MOhm over a window of 18.75 us, so the held output's white density is r times the first stage's white floor Fw, and the first stage's flicker at 20 kHz, Ff, passes through the window's fundamental with a weight w. The model prints every term from its block runs at the corner (CI run of the Results):

| term (referred to the input) | tt | ss_cold | ff_hot |
|---|---|---|---|
| white floor Fw, chopper's switches included (nV/rtHz) | 16.38 | 15.44 | 16.71 |
| flicker at 20 kHz Ff (nV/rtHz) | 8.12 | 8.08 | 8.11 |
| held-output ratio r at 60 dB | 1.28 | 1.22 | 1.38 |
| flicker weight w of the window with its RC | 1.39 | 1.35 | 1.45 |
| delivered density sqrt((Fw r)^2 + w Ff^2) (nV/rtHz) | 23.10 | 21.04 | 24.98 |

The delivered density is held at most 30 nV/rtHz at every corner by the project row delivered_noise, and the design aims at 26. At 40 dB stage 2 no longer limits the bandwidth, and the ratio is 1.32, 1.26 and 1.42. Stage 1 carries no load capacitors on its outputs, so its own band limit is wider than before and the ratio at 60 dB rose from 1.35 to 1.38 at ff_hot. The model's floor agrees with the noise bench within 0.5 % at the three corners. On the earlier design the delivered density was 33.8 nV/rtHz at tt and 36.7 at ff_hot.

A transient record with a seeded 100 nV/rtHz source in series with the detector checks the ratio on transistors (`make noise_fold`, doc/demodulator.md). ngspice devices are silent there, so the source stands for the stage's own noise. On the five-clk windows (commit 6a65a59) it read 1.49 times the source at tt, with a standard error of 0.13, against the model's 1.42 then. Its rerun at tt and ff_hot on this design (commit 2bd2ba6) was stopped before its end to leave the machine to the CI run, so it has no figure yet.

At the passives crossing with ff, 1.98 V, 85 C and res and cap high the noise estimate reads 20.52 nV/rtHz (doc/crossings.md, extracted first stage), against 30.63 on the earlier first stage.

## The ref pin

ref is the midpoint of the reference ladder (ten 90 kOhm units of res_high_po from vdd to vss, vmid five units up), decoupled on chip by 1.8 pF of MIM. Its source resistance is 225 kOhm, so ref suits a high-impedance input only. The buffer and the comparator take their reference from the same node, so a static load moves out and ref together and leaves out - ref unchanged. What limits the load is the buffer's input range, which keeps 100 mV of margin only within 150 mV of mid-supply at the slow, cold corner. A resistive load of 10 MOhm or more to either rail moves ref by at most 20 mV (calculated from the ladder's schematic values at 1.8 V), and that is the allowed load. Capacitance on ref only adds to its decoupling. A switched-capacitor load, such as an ADC's sampling input, must not take charge from ref while done is low, because the comparator compares out with ref during the search.

## Layout

The first stage is drawn (layout/stage1.tcl) and every bench that holds it simulates its extracted netlist. It covers 83,479 um2 (`signoff run signoff/stage1.toml` on the tree of commit 7914b25), with the MIM array of Cin1 and Cf1 in the middle, the OTA and CMFB below it and the input chopper above it.

![first stage layout](stage1_layout.png)
