# habchop datasheet

habchop reads out an antenna-coupled NMOS plasma-wave detector on SKY130. The detector's DC response, a few hundred microvolts, is chopped at 20 kHz, amplified by two capacitive-feedback stages (40 dB, then 20 or 0 dB), demodulated by a two-bank sample-and-hold and driven onto 10 pF by a Miller buffer, so out sits at ref plus 1000 (or 100) times the input. At every enable the channel disconnects the detector, shorts its own input and runs a 6-bit successive-approximation search on a trim current in the buffer's input pair, until out sits on ref. Offset and drift of the amplifiers are thereby removed to within half a trim step, 2.4 uV at the input at 60 dB.

![output during calibration and after a gain change](channel_transient.png)

The plot is the gain-change record at tt (`make gain_switch`, 2026-12-22, extracted first stage), drawn by doc/plots.py: the 60 dB search, the readout, g60 falling at 1.6 ms and the 40 dB search.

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

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| DC level of inp and inn | vss to 0.3 V |
| detector channel resistance | up to 1.1 MOhm, 0.5 MOhm for margin (see Detector resistance) |
| clk | 320 kHz, edges of a few ns through up to 1 kOhm |
| load on out | 10 pF |
| load on ref | see The ref pin |

## Calibration

The logic divides clk by 16 into the chopper phases, the two sample windows of the demodulator, the bank swap and the comparator strobe. Its reset is asynchronous and lasts while en or bias_ok is low, and bias_ok waits for the bias current, the bandgap and a supply above about 1.5 V. In reset the detector is off, the input is shorted, both stages are held in reset and the code is 100000. After the reset is released on clk:

| chopper period (50 us) | what happens |
|---|---|
| 0 to 1 | detector off, input shorted, both stages in reset, gain forced to 60 dB |
| 2 | stage 1 leaves reset, stage 2 two clk periods later |
| 4 to 21 | six bits, MSB first, three periods a bit, with the half-step cell on; a bit is kept while the comparator finds out at or below ref |
| 22 | done rises, the detector is connected, the half-step cell goes off and the gain follows g60 |

done rises 1.106 ms after en (22 periods and the two clk periods of the synchroniser). The code is held until the next reset, so the integrator re-enables the channel to calibrate again, for example after a large change of temperature.

The first search after a reset always runs at 60 dB. Once done is high, a g60 that differs from the gain of the last search starts a new search at the end of the chopper period: done falls, the detector is disconnected and the input shorted, stage 2 is reset for two clk periods, the code returns to 100000, and the sequence repeats from period 2 at the new gain. done rises again 1.03 ms after the change of g60. An enable with g60 low therefore ends after about 2.1 ms, with a 60 dB search followed by a 40 dB one. Note that the trim step referred to the input is ten times larger at 40 dB (about 49 uV), so the 40 dB mode reaches a residual offset of up to about 25 uV plus what the 60 dB figures show.

Readings of out are valid from two chopper periods after done rises. Until then the held output still carries samples taken before the detector was connected.

## Results

Every figure below was printed by the clean-clone CI run of 2026-12-22 of commit ecf2ab0 (`bash .ci/run` with an empty HOME, `signoff run` on both configurations, SIGNOFF PASS on both). Source: E is the whole channel on transistors with the first stage's extracted netlist and the other blocks' schematics, the logic in d_cosim; X is the extracted first stage alone or with stage 2 as its load; S is a schematic block; M is the model against its own short transistor run (extracted first stage); L is the RTL; F is the routed netlist of the stock OpenROAD flow.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| readout (mV) | 285.2 to 359.0 | 322.02 | 322.81 | 323.12 | E |
| gain at 60 dB (dB) | 59 to 61 | 60.08 | 60.07 | 60.05 | E |
| offset after trim (uV) | at most 20 | 0.90 | 0.27 | 1.12 | E |
| offset after trim, 10 mismatch seeds at tt (uV) | at most 20 | 0.09 to 4.58 | | | E |
| calibration time (ms) | at most 2 | 1.106 | 1.106 | 1.106 | E |
| supply current, analog (uA) | at most 300 at tt | 156.4 | 111.8 | 218.4 | E |
| noise at 20 kHz (nV/rtHz), .noise estimate | at most 30 | 27.05 | 25.57 | 27.37 | X |
| stage 1 phase margin, differential / CMFB (deg) | at least 50 | 101.6 / 69.4 | 101.1 / 71.4 | 102.2 / 67.1 | X |
| stage 2 phase margin, differential / CMFB (deg) | at least 50 | 66.5 / 65.4 | 69.7 / 68.2 | 66.3 / 62.3 | S |
| buffer phase margin, 10 pF (deg) | at least 50 | 73.8 | 73.8 | 71.1 | S |
| bias and bandgap settling after the ramp (us) | at most 100 | 0 / 0 | 0 / 0 | 0 / 0 | S |
| model gain against the transistors (dB) | at most 0.3 | 0.013 | 0.033 | 0.094 | M |
| model's own gain (dB), project row | 59 to 61 | 60.09 | 60.09 | 60.05 | M |
| logic bench failures, reset test unknown outputs | 0 | 0, 0 | | | L |
| routing violations, setup / hold slack (ns), slow and fast corners, 5 % derate | 0, at least 0 | 0, 22.13 / 0.126 | | | F |
| drift (uV/C, stretch) | at most 0.3 | 0.020 | | | E |
| ripple (mV, stretch) | below 1 | 0.866 | 0.903 | 0.935 | E |
| readout with inn at 0.3 V (mV), project row | 285.2 to 359.0 | | 322.80 | | E |
| gain at 1.62 V (dB), project row | 59 to 61 | | | 60.03 | E |
| supply at which bias_ok rises (V), project row | 1.45 to 1.62 | 1.499 | 1.514 | 1.478 | S |
| largest trim step / smaller range end (uV), project rows | at most 5.0 / at least 150 | 4.909 / 154.1 | 4.980 / 156.3 | 4.819 / 151.1 | S |

The logic draws 1.05 uW at 320 kHz (OpenSTA on the routed netlist with its own activity, typical corner), about 0.6 uA at 1.8 V, so the channel's estimated total at tt is 157.0 uA. The channel bench's analog figure leaves the logic out, because the d_cosim bridges draw nothing from the supply. The drift bench found code 32 at 27 C and read -0.22, -1.07 and -2.24 uV at -40, 27 and 85 C with that code.

![gain at the 60 dB setting over the corners](gain_corners.png)

## The 40 dB mode

`make gain_switch` runs the channel at tt with g60 falling at 1.6 ms, after the 60 dB readout and offset have been read, and reads the 40 dB output after the second search with the 0.32 mV source on, then with the source at 0. The run of 2026-12-22 (commit 477b049 with the deck, on the extracted first stage and the schematics of the other blocks) printed:

| figure | 60 dB | 40 dB |
|---|---|---|
| readout (mV) | 322.06 | 31.82 |
| gain (dB) | 60.08 | 40.20 |
| offset after trim (uV) | 0.91 | 9.09 |
| offset before trim (uV) | -3.48 | -33.31 |
| trim code | 32 | 32 |

done fell 25.5 us after g60, rst2 was pulsed for 6.25 us, and done rose again 1.026 ms after g60 fell. The offset at out is the same at both gains (-0.92 and -0.93 mV), because the trim acts at the buffer, so the 40 dB mode shows ten times the input-referred offset. Its residual is bounded by half a trim step at that gain, 24.4 uV, plus the terms that the 60 dB rows show, and the 40 dB mode has no row of its own in the specification.

## Detector resistance

The sensor bench stands for the detector with the channel of a 5/1.2 um nfet_01v8, whose gate sits on a bench pin. The channel bench holds it at 0.9 V above inn (about 3 kOhm), but a plasma-wave detector is biased near threshold, where its channel is far more resistive. `make detector_sweep` lowers the gate at tt and prints the channel's resistance from a replica of the detector with 0.32 mV across it. The runs of 2026-12-22 (commit 477b049 with the deck, extracted first stage) are in doc/detector.md:

| Rdet | readout (mV) | gain (dB) | offset after trim (uV) |
|---|---|---|---|
| 2.91 kOhm | 322.06 | 60.08 | 0.91 |
| 26.3 kOhm | 322.28 | 60.08 | 0.67 |
| 172 kOhm | 323.70 | 60.08 | 0.84 |
| 546 kOhm | 324.81 | 59.99 | 5.25 |
| 1.14 MOhm | 301.87 | 59.02 | 17.96 |
| 1.89 MOhm | 254.30, miss | 57.01, miss | 38.81, miss |

The gain and offset rows hold up to a detector resistance of 1.14 MOhm, where the gain has only 0.02 dB left, and both are missed at 1.89 MOhm. The gain gives out first. At each chopper edge the detector must move the input plates of Cin1 (10.4 pF a side) through its own resistance within half a chopper period (25 us), so the loss grows as exp(-25 us / (Rdet x 10 pF)). The offset comes from the charge that the chopper switches draw from the input at each edge, which flows through Rdet only once the detector is connected, so the search cannot see it. We recommend a detector of at most 0.5 MOhm, where the gain is within 0.1 dB of its value at 3 kOhm and the offset below 6 uV. A more resistive detector needs a higher gate bias or a lower chopper frequency.

## Offset over mismatch and noise

The transient rows hold the offset after trim over the 10 fixed mismatch seeds (see Results), but ngspice devices are silent in transient, so those runs cannot show the noise that each comparator decision sees. The model (doc/model.md, `make model-mc`, parameters from the model bench at tt on 2026-12-22 with the extracted first stage) repeats the calibration over 1,000 mismatch draws, with the DAC units, the buffer, the preamplifier and the latch drawn from the kit's matching data:

![offset after trim over 1,000 model draws](model_offset_after_trim.png)

| figure (input-referred, model at tt) | with decision noise | without |
|---|---|---|
| offset before trim, sigma and worst | 15.0 and 50.0 uV | 15.0 and 50.0 uV |
| offset after trim, sigma | 8.0 uV | 1.9 uV |
| offset after trim, worst | 34.0 uV | 6.5 uV |
| draws within 20 uV | 98.9 % | 100 % |

Each bit is decided from one strobe, and each held value carries 9.8 uV rms of the first stage's noise, folded from its 328 kHz noise bandwidth into the 20 kHz sample rate. So about one calibration in a hundred ends outside 20 uV. The error is not stored in the part, and a new enable calibrates again with fresh noise.

## Noise

Devices are silent in an ngspice transient, so the noise figures are estimates from .noise of the extracted first stage in one static chopper phase, with stage 2 as its load, referred to the input. The noise row reads 27.05, 25.57 and 27.37 nV/rtHz at tt, ss_cold and ff_hot (CI run of commit ecf2ab0) at 20 kHz. `make noise_spectrum` writes the spectrum at tt (run of 2026-12-22 on the extracted first stage, 27.05 nV/rtHz at 20 kHz), which doc/plots.py draws:

![input-referred noise of the first stage](noise_spectrum.png)

The flicker corner of the stage, where the spectrum crosses the specification's 30 nV/rtHz, lies near 10 kHz, and the chopper moves the signal to 20 kHz, above it. The model (doc/model.md) puts the white floor at 23.8 nV/rtHz and the OTA's own 1/f corner at 3.2 kHz. After demodulation the output noise is flat at about 99 uV/rtHz at out below 1 kHz, because the sample-and-hold folds the first stage's 328 kHz of noise bandwidth into its 20 kHz sample rate (model at tt). At the passives crossing with ff, 1.98 V, 85 C and res and cap high the estimate reads 30.16 nV/rtHz (doc/crossings.md, schematic of the first stage), just over the limit, and no row of the specification holds that crossing.

## The ref pin

ref is the midpoint of the reference ladder (ten 90 kOhm units of res_high_po from vdd to vss, vmid five units up), decoupled on chip by 1.8 pF of MIM. Its source resistance is 225 kOhm, so ref suits a high-impedance input only. The buffer and the comparator take their reference from the same node, so a static load moves out and ref together and leaves out - ref unchanged. What limits the load is the buffer's input range, which keeps 100 mV of margin only within 150 mV of mid-supply at the slow, cold corner. A resistive load of 10 MOhm or more to either rail moves ref by at most 20 mV (calculated from the ladder's schematic values at 1.8 V), and that is the allowed load. Capacitance on ref only adds to its decoupling. A switched-capacitor load, such as an ADC's sampling input, must not take charge from ref while done is low, because the comparator compares out with ref during the search.

## Layout

The first stage is drawn (layout/stage1.tcl) and every bench that holds it simulates its extracted netlist. It covers 84,222 um2, with the MIM array of Cin1 and Cf1 in the middle, the OTA and CMFB below it and the input chopper above it.

![first stage layout](stage1_layout.png)
