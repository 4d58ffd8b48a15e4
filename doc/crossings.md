# Crossings and slow power-up

The three locked corners pair the slow process with the cold end, the low supply and high passives, and the fast process with the hot end, the high supply and low passives. The specification's ranges allow other pairings too, and a block can fail at one of those while the locked corners pass. We run each block's shortest bench once at five such crossings, the channel at four of them, and the channel with a detector of 0.5 MOhm at the one where that detector costs the most gain. A second record powers the channel up on a slow supply ramp with en tied to vdd, so that the search starts as soon as bias_ok lets it, below 1.62 V. Both are too long for CI and are kept here with their figures, misses included.

Every figure in the tables is from the extracted first stage, with the other blocks as schematics with junction areas and estimated wire loads, simulated by ngspice 45 on the PDK's corner models, unless a line says otherwise.

## Running the records

| command | what it runs |
|---|---|
| `make crossings` | the block benches and the channel at the five crossings |
| `make crossings_blocks` | startup, trim, noise, stage1_loops, stage2_loops and buffer_loop at the five crossings |
| `make crossings_channel` | the channel at the five crossings |
| `make detector_crossing` | detector_channel with 0.5 MOhm at ff_hot_low_vdd_rc_high, held to the gain and offset rows |
| `make slow_ramp` | the channel_ramp bench at tt and ss_cold |

Each run is its own `signoff sim records/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/records/...`, three at a time, and leaves its log and CPU time beside its folder. `RECORDS_OUT` moves the folders and `RECORDS_JOBS` sets the number of runs at once.

records/crossings.toml includes signoff/habchop.toml, which brings the locked limits, the cells and the benches, so the records simulate exactly the netlists and decks that sign-off does. It adds the five corners, two benches, channel_ramp and noise_parts (the noise contributors of stage 1, which names devices inside the stage and so runs on the schematic alone), and two rows that hold the detector run at ff_hot_low_vdd_rc_high to the gain and offset rows. It is only used with `signoff sim`. A `signoff run` on it would judge every row at seven corners, and the crossings are records, not sign-off.

Note that `--corner` also moves the project's rows that hold one corner. The channel at a crossing therefore runs with inn at 0.3 V (row readout_inn_high) and at 1.62 V (row gain_ff_low_vdd) as well as plainly, and each such run is listed.

## Corners

| corner | process | supply (V) | temperature (C) | res and cap | kind |
|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 | -40 | low | passives |
| ff_hot_low_vdd | ff | 1.62 | 85 | low | supply |
| ff_hot_rc_high | ff | 1.98 | 85 | high | passives |
| ss_cold_high_vdd | ss | 1.98 | -40 | high | supply |
| ff_hot_low_vdd_rc_high | ff | 1.62 | 85 | high | supply and passives |

A supply crossing is a locked corner at the other end of the supply range, so a row can hold it with `at = {vdd = ...}`. A row's `at` cannot change res or cap, so a passives crossing that fails is listed here with its figure.

## Block benches

Each figure is from `signoff sim records/crossings.toml BENCH --corner CORNER --samples 0` through records/records.mk (`make crossings_blocks`) on 2026-12-23 on the tree of commit 7914b25, whose first stage (extracted) has no output capacitors and 300 kOhm of CMFB degeneration.

| row | figure | limit | ss_cold_rc_low | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_high_vdd | ff_hot_low_vdd_rc_high |
|---|---|---|---|---|---|---|---|
| supply_ok (project) | startup.ok_vdd_v (V), schematic | 1.45 to 1.62 | 1.481 | 1.478 | 1.501 | 1.514 | 1.501 |
| bias_startup | startup.settle_us (us), schematic | at most 100 | 0 | 0 | 0 | 0 | 0 |
| bandgap_startup (project) | startup.bg_settle_us (us), schematic | at most 100 | 7.7 | 5.0 | 7.3 | 10.2 | 7.9 |
| trim_step (project) | trim.trim_step_max_uv (uV) | at most 5.0 | 3.087 | 3.049 | 3.078 | 3.120 | 3.097 |
| trim_span (project) | trim.trim_span_uv (uV) | at least 150 | 195.27 | 193.06 | 193.48 | 195.43 | 195.60 |
| noise | noise.vn_nv (nV/rtHz), estimate from .noise | at most 30 | 15.62 | 19.09 | 20.58 | 16.90 | 21.14 |
| pm_stage1_diff | stage1_loops.pm_diff_deg (deg) | at least 50 | 109.1 | 107.7 | 106.7 | 107.7 | 106.5 |
| pm_stage1_cmfb | stage1_loops.pm_cmfb_deg (deg) | at least 50 | 70.9 | 71.0 | 75.9 | 76.7 | 76.3 |
| pm_stage2_diff | stage2_loops.pm_diff_deg (deg), schematic | at least 50 | 70.0 | 73.8 | 75.9 | 74.0 | 75.8 |
| pm_stage2_cmfb | stage2_loops.pm_cmfb_deg (deg), schematic | at least 50 | 70.9 | 73.9 | 81.1 | 78.3 | 81.3 |
| pm_buffer | buffer_loop.pm_deg (deg), schematic | at least 50 | 62.7 | 65.7 | 73.7 | 76.2 | 72.9 |

Every row of the specification holds at the five crossings, and every margin of the two stages and the buffer is at least 62 degrees. Stage 1's output common mode sits 0.09 V above vcm at ff_hot_rc_high (noise bench), because its CMFB's degeneration leaves an error against the current mismatch between corners.

## Detector of 0.5 MOhm

`make detector_crossing` runs detector_channel at ff_hot_low_vdd_rc_high with the detector's gate 0.382 V above inn (498 kOhm). On the tree of commit 7914b25 it reads 306.34 mV, 59.26 dB of gain and 13.74 uV after trim (code 65, calibration 0.906 ms), so both rows hold. The same bench with the 3 kOhm detector reads 60.06 dB. doc/detector.md has the detector records at the other corners.

## Channel

Each corner is one `signoff sim records/crossings.toml channel --corner CORNER --samples 0` through records/records.mk on commit 57b270b, with the calibration in the transient through d_cosim. Note that `--corner` also moves the project's rows that hold one corner, so each crossing also runs with inn at 0.3 V and at 1.62 V. The readout window of this commit held the seventh and eighth periods after the source's step, so the ripple there counts the two banks' settling (doc/failures.md, The ripple counted the banks' settling). The channel bench now reads later.

The fifth crossing, ff_hot_low_vdd_rc_high, came later, and the channel has not run there with its own bench. detector_channel at its gate of 0.9 V (about 3 kOhm) stands in for it (see Detector of 0.5 MOhm).

| corner | readout (mV) | gain (dB) | offset after trim (uV) | offset before (uV) | code | cal (ms) | Idd (uA) | ripple (mV, stretch) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rc_low | 322.62 | 60.062 | 0.32 | -1.21 | 64 | 0.906 | 161.3 | 0.766 |
| ff_hot_low_vdd | 320.05 | 60.047 | 1.66 | -3.34 | 64 | 0.906 | 211.8 | 0.732 |
| ff_hot_rc_high | 321.34 | 60.069 | 1.20 | -2.98 | 64 | 0.906 | 151.1 | **1.771** |
| ss_cold_high_vdd | 320.71 | 60.083 | 2.33 | -0.94 | 63 | 0.906 | 117.2 | **1.306** |

With inn at 0.3 V the four crossings read 322.61, 319.99, 321.26 and 323.70 mV, and at 1.62 V (the last two) 320.68 mV with 60.054 dB and 323.24 mV with 60.075 dB. Every binding row holds at every crossing.

## Slow power-up

benches/channel_ramp.sp is the channel bench with en and g60 tied to vdd through 1 kOhm, on a supply that rises from 0 to 1.2 V in 0.5 ms and then at the slope of a 10 ms ramp from 0. The fast part is well below the bias_ok threshold, and the start-up bench covers fast ramps, so it only saves CPU time. The run pauses at done, reads the output over the seventh and eighth periods after done, steps the source to 0 and reads the offset over the eighth and ninth periods after the step. cal_ms is counted from the last rise of bias_ok before done, as the logic saw it.

Both runs are `make slow_ramp` on commit 57b270b on 2026-12-22, extracted first stage.

| figure | limit | tt | ss_cold |
|---|---|---|---|
| supply when bias_ok rises, ok_vdd_v (V) | 1.45 to 1.62 (row supply_ok, on the start-up bench) | 1.497 | 1.513 |
| supply at the first strobe of the search, strobe_vdd_v (V) | below 1.62 | 1.548 | 1.559 |
| supply at done, done_vdd_v (V) | | 1.660 | 1.620 |
| cal_ms from bias_ok (ms) | at most 2 | 0.905 | 0.906 |
| trim_code | | 64 | 63 |
| offset_before_uv (uV) | | -0.60 | -0.18 |
| offset_uv after done (uV) | at most 20 | 0.86 | 2.29 |
| readout_mv (mV) | 285.2 to 359.0 | 324.46 | 320.28 |
| gain_db (dB) | 59 to 61 | 60.10 | 60.07 |
| idd_ua (uA) | at most 300, at tt | 155.3 | 111.8 |
| ripple_mv (mV, stretch) | below 1 | 0.962 | **1.299** |

The search starts at 1.50 V (tt) and 1.51 V (ss_cold) and decides its first bit at 1.55 and 1.56 V, and the code it finds holds once the supply is up. The runs took 844 s (tt) and 783 s (ss_cold) of CPU time.

## Misses

**ripple (stretch row) at ff_hot_rc_high, ss_cold_high_vdd and on the slow ramp at ss_cold.** These runs read the output while the two banks had not yet settled to within a few tenths of a millivolt of each other (beta is largest with res and cap high), so the figures hold that settling as well as the swaps' own steps. The channel bench now reads four periods later. The records were not rerun with the later window, and a stretch row gates nothing.

Every other figure of both records meets its row. The channel at the crossings and the slow ramp ran before stage 2's 1 pF across its outputs (commit 04d1855) and before the first stage's redesigns, and were not rerun.
