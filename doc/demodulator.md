# Demodulator

sh_demod is a two-bank sample-and-hold. In each chopper period one bank samples stage 2's output, phase A straight onto its A capacitor and phase B crossed onto its B capacitor, while the other bank is flipped around the Miller buffer and drives out. Every capacitor is 1 pF of MIM.

A point sample at the end of each phase folds the whole noise bandwidth ahead of it (about 200 kHz for both stages) into the 20 kHz sample rate. We take the sample through a resistance instead, so that each capacitor averages its phase over the whole window that the logic gives it, and the bandwidth ahead of the sample is set by passives.

## Window resistors

Each stage-2 output line passes through 3.3 MOhm of res_high_po (20 legs of w = 0.35 um, l = 165 um) to a line node, and the four sampling switches that the line feeds hang from that node. A capacitor therefore samples through 2R, one resistor on each plate. The windows are sa for counts 2 to 6 and sb for counts 10 to 14 of clk, 15.6 us each. A capacitor samples the same phase every second period and starts from its last value, so each sample keeps a share beta = exp(-15.6 us / RC) of the old one and the held output settles geometrically. An incomplete track leaves neither offset nor gain error, because in the steady state every sample equals its predecessor.

We use one resistor a line rather than one a capacitor for three reasons. All four capacitors then see the same R, so the two banks' beta differ only by the MIM matching. The line node always hangs on R to stage 2, so with about 30 fF on it it settles in about 0.1 us and carries nothing from one window to the next (sa closes 9.4 us before sb opens). And the resistors take a quarter of the area that eight would.

A transmission gate across each resistor is closed while the logic's track is high, from reset through the end of the second chopper period after rst2's release. The first window of each bank after a release then tracks fully, so the held output is right two periods after a release whatever the RC. phasegen buffers track into tk and tkb with inverters of its own.

| port added | block | function |
|---|---|---|
| track | phasegen, after bank | the logic's track output |
| tk, tkb | phasegen, last | buffered track and its complement |
| tk, tkb | sh_demod, last | gates of the two bypass switches |

## Block-level figures

benches/demod_window.sp drives stage 2 at 20 dB with a chopped stand-in for stage 1 (settling in 0.8 us), releases stage 2 two clk periods into period 2 with track high through period 3, and steps the held output from 0.16 to 0.32 V at the start of period 8. The phases come from sources through 1 kOhm. `make demod_window` runs it at the three corners. beta is the first error after the step, the RC is the window over ln(1 / beta), and the noise ratio is that of the RC alone on white noise, sqrt((1 + beta) / (1 - beta) / (4 RC fs)), an upper bound, because both stages' band limits come first. The model (held_noise_ratio) includes them.

| corner | RC (us) | beta | within 0.1 % of the step | noise ratio, RC alone | tracked windows from settled |
|---|---|---|---|---|---|
| tt | 7.05 | 0.109 | 6.9 periods | 1.49 | 0.13 % |
| ss_cold | 8.54 | 0.160 | 6.9 periods | 1.42 | 0.10 % |
| ff_hot | 5.80 | 0.068 | 8.9 periods | 1.57 | 0.11 % |

At ff_hot the step answer ends in a slow tail of 0.1 to 0.2 % of the step that the old demodulator shows in the same deck (0.27 % five periods after the step, 0.16 % seven periods after). It comes from the stages' high-pass through the pseudo-resistors, which is fastest at ff_hot, not from the window. Without it beta reads 0.063 there (RC 5.66 us). The held value is 0.09 % above the old demodulator's at tt and ss_cold and 0.15 % above at ff_hot (0.008 to 0.013 dB).

## Channel-level figures

Every figure below is from the channel on the extracted first stage and the schematics of the other blocks, with the logic in d_cosim, one run at each corner without mismatch.

| run | corner | result |
|---|---|---|
| channel bench (commit 6783ab0) | tt | readout 323.15 mV, gain 60.09 dB, offset after trim 0.02 uV, code 64, calibration 0.906 ms, 156.4 uA, ripple 0.94 mV |
| | ss_cold | readout 323.24 mV, gain 60.08 dB, offset after trim 0.47 uV, code 64, ripple 1.33 mV, a miss of the stretch row |
| | ff_hot | readout 320.99 mV, gain 60.07 dB, offset after trim 1.54 uV, code 64, ripple 0.87 mV |
| burst bench, `make burst_corners` for ss_cold and ff_hot (commit 6a65a59) | tt | 321.16 mV before, 321.00 mV after, shift 0.004 dB |
| | ss_cold | 321.68 mV before, 322.94 mV after, shift 0.034 dB |
| | ff_hot | 320.69 mV before, 316.88 mV after, shift 0.104 dB, a miss |

The burst raises the source from 0.32 to 5 mV for 200 us, which drives stage 2 into its rails (the held output peaks near 1 V, and the capacitors hold up to 1.5 V at ss_cold). It ends 2 us into a chopper period, so the A window of that period opens while stage 2 is still coming out of saturation, and the bank that samples there keeps 0.38 of its burst value in place of beta (ss_cold). From then on each sample keeps beta, so the readout from 8 periods after the end sees about beta^4 of the excess, besides the stages' own slower recovery. A window that ends 8 periods after the burst (the seventh and eighth periods) read 0.021 dB at tt and 0.106 dB at ss_cold, where one bank is still at beta^3.

The ripple at ss_cold is not the swaps' own. The channel bench reads periods 30 and 31, the seventh and eighth after its source steps to 0.32 mV, where at ss_cold one bank is still beta^3 (0.4 %, 1.1 mV) short of its final value. The held output steps from 322.63 to 323.77 mV at the first swap of the window and by 0.01 mV at the second, and the ripple figure takes that step as ripple. The swaps' own dips are 0.74 mV, as with the old demodulator in the same run (0.738 mV ripple, a copy of the bench at the same commit). The channel bench now reads periods 34 and 35, and the CI run of commit 8390265 reads a ripple of 0.80, 0.75 and 0.83 mV at tt, ss_cold and ff_hot.

## Held-output noise

`make noise_fold` writes a seeded PWL source of 100 nV/rtHz, white to about 1 MHz (benches/noise_fold_source.py), puts it in series with the detector after done, and runs the channel at tt to 10.3 ms. ngspice devices are silent in transient, so the source stands for the stage's own noise. benches/noise_fold.py reads the held output once a period, refers it to the input by the gain that its mean gives, and prints its low-frequency density 2 T (c0 + 2 c2) with its ratio to the source.

| run | held output, referred to the input | over the source | standard error | lag-two correlation |
|---|---|---|---|---|
| this demodulator, `make noise_fold` (commit 6a65a59), 183 held values | 148.8 nV/rtHz | 1.49 | 0.13 | 0.15 |
| point sample, the same deck on a clone of commit c02aa91, 183 held values | 293.2 nV/rtHz | 2.93 | 0.27 | 0.04 |

The model bench (model at the same commit) puts held_noise_ratio at 1.42 at tt, 1.36 at ss_cold and 1.52 at ff_hot, with window RCs of 6.67, 8.01 and 5.37 us from its block run, so the transistor figure at tt is 5 % above the model's and well inside the standard error. The lag-two correlation is each bank's memory, about beta.

## Open

At ff_hot the burst misses 0.1 dB, and the old demodulator misses it by more (0.166 dB in a copy of the earlier deck, against 0.146 dB for this one). The burst drives stage 2's summing nodes off their virtual ground, and Cin2 and Cf2 come out of it with a differential offset of about 0.65 V at stage 2's output that decays over about 0.7 ms through the pseudo-resistors. While it lasts, one phase clips and the held output reads low. This is stage 2's own recovery, not the window's.

The windows leave stage 2's outputs without a differential load at its loop's crossover, because the sampling capacitor sits behind 3.3 MOhm a line, and a copy of the stage-2 loop bench with that load read 39.4 to 43.7 degrees at the 0 dB setting. Stage 2 now carries 1 pF of MIM across its outputs and its loop bench loads it with the demodulator's real input, and the worst differential margin is 60.3 degrees at ss_cold (CI run of commit 8390265). The records above ran before that capacitor was added.
