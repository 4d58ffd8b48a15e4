# Detector resistance

The sensor bench stands for the antenna-coupled detector with the channel of a 5/1.2 um nfet_01v8 between inp and a 0.32 mV source on inn, its gate on the bench pin vgate above inn. Its channel resistance Rdet is set by that gate level alone, since no DC current flows into the channel. The channel bench holds vgate at 0.9 V, where Rdet is about 3 kOhm. A real detector biased near threshold is far more resistive, so we sweep vgate down until Rdet is above 1 MOhm and see where the gain and the offset after trim stop holding.

## How it is run

benches/detector_channel.sp is the channel bench with a replica of the detector beside it. The replica is the same device on the same gate node, with its source at the level of inn and 0.32 mV across its channel from sources of its own, so that its current never reaches inn. Rdet is 0.32 mV over the replica's current, averaged over the readout window (1.25 to 1.35 ms), and the gain and offset are read exactly as in the channel bench.

`make detector_sweep` runs `signoff sim records/channel_records.toml detector_channel --corner tt --samples 0 --at vgate=V` for each vgate in `DETECTOR_VGATES` of records/records.mk, `RECORDS_JOBS` at a time. A row's `at` sets a .param after the deck's own, so it overrides the deck's `vgate = 0.9`. Each run takes about 11 minutes on one core.

## Results

Every figure is from one such run at tt on 2026-12-22 between 05:24 and 05:59 UTC (commit 477b049 with the deck and the make target not yet committed), with the extracted layout of stage 1 and the schematics of the other blocks. The search found code 32 in every run, because the detector is disconnected during the search.

| vgate above inn (V) | Rdet (kOhm) | readout (mV) | gain (dB) | offset after trim (uV) |
|---|---|---|---|---|
| 0.9 | 2.91 | 322.06 | 60.08 | 0.91 |
| 0.6 | 26.3 | 322.28 | 60.08 | 0.67 |
| 0.5 | 172 | 323.70 | 60.08 | 0.84 |
| 0.45 | 546 | 324.81 | 59.99 | 5.25 |
| 0.42 | 1140 | 301.87 | 59.02 | 17.96 |
| 0.4 | 1893 | **254.30, miss** | **57.01, miss** | **38.81, miss** |

The gain (59 to 61 dB) and the offset after trim (at most 20 uV) both hold up to Rdet = 1.14 MOhm (vgate 0.42 V above inn), and both are missed at 1.89 MOhm. At 1.14 MOhm the gain is only 0.02 dB inside its limit, so the gain is what gives out first, just above 1.1 MOhm.

## Rows at 0.5 MOhm

The datasheet gives the rows up to a detector of 0.5 MOhm, so signoff/habchop.toml holds the gain and offset rows there at tt (gain_detector_500k and offset_detector_500k), on the bench detector_channel with its gate 0.454 V above inn. `make detector_corners` runs the same bench at ss_cold and ff_hot as a record, each at the gate level that gives 0.5 MOhm at its own corner, and `make detector_crossing` runs it at ff, 85 C and 1.62 V with res and cap high (the corner ff_hot_low_vdd_rc_high of records/crossings.toml), where its rows hold it to the gain and offset rows. We found the gate levels from a DC sweep of the replica alone (0.32 mV across its channel, its source at inn), which puts 0.5 MOhm at 0.4536 V at tt, 0.5362 V at ss_cold and 0.3818 V at ff and 85 C. Each run prints r_det_kohm from the replica.

The windows open two clk periods (6.25 us) after each chopper edge and close at the next one, which phasegen holds back by about 90 ns. The row at tt is from the clean-clone CI run of commit 86b3dff and the records from the tree of commit 7914b25, whose circuits are the same, all with the first stage extracted and schematics of the other blocks.

| corner | vgate above inn (V) | Rdet (kOhm) | readout (mV) | gain (dB) | offset after trim (uV) |
|---|---|---|---|---|---|
| tt | 0.454 | 495 | 316.67 | 59.69 | 8.14 |
| ss_cold | 0.536 | 502 | 304.81 | 59.33 | 9.32 |
| ff_hot | 0.382 | 499 | 324.76 | 59.87 | 9.83 |
| ff, 85 C, 1.62 V, res and cap high | 0.382 | 498 | 306.34 | 59.26 | 13.74 |

The crossing is the worst case we know of, and with the bench's 3 kOhm detector it reads 60.06 dB (the same bench at vgate 0.9 V). High passives make Cin1 larger and the window RC longer, and the constant-gm bias runs the stages slower there. Before stage 1 lost its output capacitors (commit ce81a89) it read 58.99 dB and 15.27 uV, a miss of the gain row, and ss_cold read 59.10 dB (doc/failures.md).

## What limits it

The gain is lost to the input capacitance of the modulator. At every chopper edge inp is switched onto the plate of Cin1 (10.4 pF a side) that inn held in the half period before, and the detector must move that plate by the signal through Rdet before the demodulator samples. The stages settle in series with it, so a slower first stage lengthens the tail that the window sees. This is why stage 1 carries no load capacitors on its outputs. The fraction of the signal that is lost fits exp(-k/Rdet) with k between 2.3 and 2.5 MOhm at the three highest points, so it behaves like Rdet times about 10 pF settling for one 25 us half period. The loss is 0.09 dB at 0.55 MOhm, 1.06 dB at 1.14 MOhm and 3.07 dB at 1.89 MOhm.

The offset comes from the charge that the chopper switches and the plate swaps draw from the input at each edge. During the search the detector is disconnected and inp is shorted to inn on the chip side, so the trim never sees this charge flow through Rdet. The offset grows faster than Rdet, from about 10 uV per MOhm at 0.17 MOhm to about 21 uV per MOhm at 1.89 MOhm (taken from the 3 kOhm point), and reaches 18 uV at 1.14 MOhm.

The series switch (det_on, at most 200 Ohm) is in series with Rdet and adds nothing that can be seen at these resistances.

A detector with a channel of more than about 1 MOhm therefore needs a higher gate bias, a lower chopper frequency, or a smaller Cin1 with the gain made up elsewhere.
