# Demodulator

sh_demod is a two-bank sample-and-hold. In each chopper period one bank samples stage 2's output, phase A straight onto its A capacitor and phase B crossed onto its B capacitor, while the other bank is flipped around the Miller buffer and drives out. Every capacitor is 1 pF of MIM.

A point sample at the end of each phase folds the whole noise bandwidth ahead of it (about 200 kHz for both stages) into the 20 kHz sample rate. We take the sample through a resistance instead, so that each capacitor averages its phase over the whole window that the logic gives it, and the bandwidth ahead of the sample is set by passives.

## Window resistors

Each stage-2 output line passes through 4.0 MOhm of res_high_po (20 legs of w = 0.35 um, l = 202 um) to a line node, and the four sampling switches that the line feeds hang from that node. A capacitor therefore samples through 2R, one resistor on each plate. The windows are sa for counts 2 to 7 and sb for counts 10 to 15 of clk, 18.75 us each. The chopper phase flips at the clk edge at which sa or sb closes (entering counts 8 and 0), and phasegen holds the chopper's switches back by 71 to 113 ns over the corners (`make phasegen_overlap`), so each window is closed before the chopper moves and opens two clk periods (6.25 us) after it. The banks swap at count 1, after sb has closed. A capacitor samples the same phase every second period and starts from its last value, so each sample keeps a share beta = exp(-18.75 us / RC) of the old one and the held output settles geometrically, within 0.1 % after four samples (eight periods) for beta up to 0.178. An incomplete track leaves neither offset nor gain error, because in the steady state every sample equals its predecessor.

The RC is a compromise. A longer one lowers the noise that the held output carries (held_noise_ratio, worst at ff_hot, where the RC is shortest) and slows the step answer (worst at ss_cold, where it is longest). With 4.0 MOhm the RC is 10.75 us at ss_cold (beta 0.175, 7.9 periods) and 7.30 us at ff_hot.

We use one resistor a line rather than one a capacitor for three reasons. All four capacitors then see the same R, so the two banks' beta differ only by the MIM matching. The line node always hangs on R to stage 2, so with about 30 fF on it it settles in about 0.1 us and carries nothing from one window to the next (sa closes 6.25 us before sb opens). And the resistors take a quarter of the area that eight would.

A transmission gate across each resistor is closed while the logic's track is high, from reset through the end of the second chopper period after rst2's release. The first window of each bank after a release then tracks fully, so the held output is right two periods after a release whatever the RC. phasegen buffers track into tk and tkb with inverters of its own.

| port added | block | function |
|---|---|---|
| track | phasegen, after bank | the logic's track output |
| tk, tkb | phasegen, last | buffered track and its complement |
| tk, tkb | sh_demod, last | gates of the two bypass switches |

## Block-level figures

benches/demod_window.sp drives stage 2 at 20 dB with a chopped stand-in for stage 1 (settling in 0.8 us), releases stage 2 two clk periods into period 2 with track high through period 3, and steps the held output from 0.16 to 0.32 V at the chopper edge of period 8. The phases come from sources through 1 kOhm with the logic's timing. Each period's held value is averaged from count 4 to count 6. `make demod_window` runs it at the three corners. beta is the first error after the step, the RC is the window over ln(1 / beta), and the noise ratio is that of the RC alone on white noise, sqrt((1 + beta) / (1 - beta) / (4 RC fs)), an upper bound, because both stages' band limits come first. The model (held_noise_ratio) includes them. The overlap is the highest level at which a sampling gate and its own bank's hold gate are up at once, so the banks break before they make.

The figures below are from `make demod_window` on commit 17a2b43 (schematics), whose chopper phase flips at the clk edge at which the window closes, with phasegen's delay. The stand-in for stage 1 takes its sign from phasegen's chopper phases, so it flips where the real chopper does.

| corner | RC (us) | beta | 0.1 % from beta | measured within 0.1 % | noise ratio, RC alone | tracked windows from settled | overlap |
|---|---|---|---|---|---|---|---|
| tt | 8.92 | 0.122 | 6.6 periods | 9.1 periods | 1.34 | 0.08 % | 4 mV |
| ss_cold | 10.78 | 0.176 | 7.9 periods | 7.1 periods | 1.29 | 0.02 % | 3 mV |
| ff_hot | 7.32 | 0.077 | 5.4 periods | 9.1 periods | 1.41 | 0.10 % | 2 mV |

The step answer from beta holds 8 periods at every corner. The measured answer at tt and ff_hot is longer, because of a tail that the window does not make. At ff_hot the errors four to eight periods after the step are -0.26, -0.24, -0.13 and +0.12 % of the step, where beta alone leaves less than 0.01 %. The stages' high-pass through the pseudo-resistors is fastest at ff_hot, and the old demodulator showed the same tail of 0.1 to 0.2 % in this deck. At tt one bank's value in period 16 sits 0.18 % above its neighbours and alone sets the measured 9.1 periods. The tracked windows are at most 0.10 % off the settled value (ff_hot). With the chopper phase on the falling clk edge (commit 7b5866c) they were 0.32 % off at ss_cold, because the windows then opened 4.7 us after the edge. The search starts two periods after track falls, so it does not see them.

## Channel-level figures

Every figure below is from the channel on the extracted first stage and the schematics of the other blocks, with the logic in d_cosim, one run at each corner without mismatch. The first rows are of the five-period windows (counts 2 to 6 and 10 to 14) and the earlier stage 2 and buffer, the last ones of the design described here.

| run | corner | result |
|---|---|---|
| channel bench (commit 6783ab0) | tt | readout 323.15 mV, gain 60.09 dB, offset after trim 0.02 uV, code 64, calibration 0.906 ms, 156.4 uA, ripple 0.94 mV |
| | ss_cold | readout 323.24 mV, gain 60.08 dB, offset after trim 0.47 uV, code 64, ripple 1.33 mV, a miss of the stretch row |
| | ff_hot | readout 320.99 mV, gain 60.07 dB, offset after trim 1.54 uV, code 64, ripple 0.87 mV |
| burst bench, `make burst_corners` for ss_cold and ff_hot (commit 6a65a59) | tt | 321.16 mV before, 321.00 mV after, shift 0.004 dB |
| | ss_cold | 321.68 mV before, 322.94 mV after, shift 0.034 dB |
| | ff_hot | 320.69 mV before, 316.88 mV after, shift 0.104 dB, a miss |
| channel bench, six-period windows, 4.0 MOhm a line, stage 2 and buffer cut (commit ae87a45) | tt | readout 322.22 mV, gain 60.07 dB, offset after trim 0.34 uV, code 64, calibration 0.906 ms, 121.2 uA, ripple 0.88 mV |
| burst bench, the same commit, `make burst_corners` for ss_cold and ff_hot | tt | 321.87 mV before, 322.35 mV after, shift 0.013 dB |
| | ss_cold | 319.17 mV before, 321.21 mV after, shift 0.055 dB |
| | ff_hot | 320.61 mV before, 322.83 mV after, shift 0.060 dB |

The burst raises the source from 0.32 to 5 mV for 200 us, which drives stage 2 into its rails (the held output peaks near 1 V, and the capacitors hold up to 1.5 V at ss_cold). It ends 2 us into a chopper period, so the A window of that period opens while stage 2 is still coming out of saturation, and the bank that samples there keeps 0.38 of its burst value in place of beta (ss_cold). From then on each sample keeps beta, so the readout from 8 periods after the end sees about beta^4 of the excess, besides the stages' own slower recovery. A window that ends 8 periods after the burst (the seventh and eighth periods) read 0.021 dB at tt and 0.106 dB at ss_cold, where one bank is still at beta^3.

The ripple at ss_cold is not the swaps' own. The channel bench reads periods 30 and 31, the seventh and eighth after its source steps to 0.32 mV, where at ss_cold one bank is still beta^3 (0.4 %, 1.1 mV) short of its final value. The held output steps from 322.63 to 323.77 mV at the first swap of the window and by 0.01 mV at the second, and the ripple figure takes that step as ripple. The swaps' own dips are 0.74 mV, as with the old demodulator in the same run (0.738 mV ripple, a copy of the bench at the same commit). The channel bench now reads periods 34 and 35, and the CI run of commit 8390265 reads a ripple of 0.80, 0.75 and 0.83 mV at tt, ss_cold and ff_hot.

## Held-output noise

`make noise_fold` writes a seeded PWL source of 100 nV/rtHz, white to about 1 MHz (benches/noise_fold_source.py), puts it in series with the detector after done, and runs the channel at tt to 10.3 ms. ngspice devices are silent in transient, so the source stands for the stage's own noise. benches/noise_fold.py reads the held output once a period, refers it to the input by the gain that its mean gives, and prints its low-frequency density 2 T (c0 + 2 c2) with its ratio to the source.

| run | held output, referred to the input | over the source | standard error | lag-two correlation |
|---|---|---|---|---|
| this demodulator, `make noise_fold` (commit 6a65a59), 183 held values | 148.8 nV/rtHz | 1.49 | 0.13 | 0.15 |
| point sample, the same deck on a clone of commit c02aa91, 183 held values | 293.2 nV/rtHz | 2.93 | 0.27 | 0.04 |

The model bench (model at the same commit) puts held_noise_ratio at 1.42 at tt, 1.36 at ss_cold and 1.52 at ff_hot, with window RCs of 6.67, 8.01 and 5.37 us from its block run, so the transistor figure at tt is 5 % above the model's and well inside the standard error. The lag-two correlation is each bank's memory, about beta. Both runs above are of five-period windows and 3.3 MOhm a line.

With the six-period windows and 4.0 MOhm a line, the model bench puts held_noise_ratio at 1.306 at tt, 1.249 at ss_cold and 1.393 at ff_hot (model, commit 7b5866c), with window RCs of 8.13, 9.75 and 6.56 us from its block run. The ratio is highest at ff_hot, where the RC is shortest, and a longer RC there would push beta at ss_cold past 0.178. The model bench as it stands refuses cells that take instance parameters, so for these runs the OTA and CMFB instances were written out as plain cells with their numbers before its unchanged code read them. The noise record has not been rerun on these windows.

## Stage 2 and the burst

Stage 2 now runs its OTA on a 10 uA tail with a pair of W/L 50/2, a quarter of the earlier gate area, and 1 uA top sources, and keeps its wide folding sinks, which carry only 1.5 uA each beside the CMFB sinks' 4.5 uA. It draws 26.4 uA at tt in place of 46.2. The smaller pair lets a burst move the summing nodes further, but the burst now meets its 0.1 dB at every corner (table above), also at ff_hot, which the earlier stage 2 missed with 0.104 dB. Its loops, loaded with the demodulator's real input, hold 72.8 degrees (differential, ss_cold) and 60.5 degrees (CMFB, ff_hot at 20 dB) at worst (stage2_loops, commit 7b5866c, schematics), and its loop at 20 dB crosses at 133 kHz at ss_cold, so it has settled long before a window opens.

The windows leave stage 2's outputs without a differential load at its loop's crossover, because the sampling capacitor sits behind 4.0 MOhm a line, so stage 2 carries 1 pF of MIM across its outputs, and its loop bench loads it with the demodulator's real input.
