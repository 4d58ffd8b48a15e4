# First-stage noise budget

The noise row holds the first stage's input-referred density at 20 kHz from .noise, with the chopper held in phase c1 (benches/noise.sp). What a user reads at out is that floor after the demodulator. At 60 dB the held output carries

    delivered = sqrt((Fw r)^2 + 1.23 Ff^2)

where Fw is the white part of the floor, Ff its flicker part at 20 kHz, r the demodulator's held-output ratio (about 1.37 to 1.4 with the six-clk windows) and 1.23 the weight with which the window's fundamental passes the flicker at 20 kHz. The delivered density must stay at most 26 nV/rtHz at every corner, under the specification's 30, so the floor must come down to about 19 nV/rtHz at ff_hot, the worst corner.

## Where the noise comes from

In the folded cascode every current noise at a folding node reaches the input divided by the pair's gm. A device that carries current noise i_n therefore adds i_n / gm_pair, and a sink adds 4 k T gamma gm_sink / gm_pair^2 of white power. The sinks must carry the pair's current plus the output branch's, so their share is set by their gm over current, and the pair's own share by its gm. The OTA's CMFB sinks (xncmcn and xncmcp) sit beside the folding sinks at the same current density and count the same way. The CMFB's own devices (the sensing pairs, their tails and xncmc) drive both folding nodes alike, so their noise is common mode and hardly reaches the differential output.

The pair's gate capacitance adds to the feedback network, so every OTA noise is multiplied by the noise gain (Cin1 + Cf1 + Cgs) / Cin1 on its way to the input. A wider pair lowers its own white noise but raises that gain.

benches/noise_parts.sp prints each group referred to the input, its flicker part (the devices' 1/f terms) and its white part (channel, gate and resistance noise), together with the noise gain from the pair's Cgg at the operating point. It names devices inside stage 1, so it runs on the schematic alone:

    signoff sim records/crossings.toml noise_parts --corner ff_hot --samples 0 --schematic

## The change

Stage 1's output swings a tenth of stage 2's, so its sinks no longer need the wide, low-overdrive devices that stage 2 uses. They now run at about 0.35 V of Vdsat at ff, which roughly halves their gm over current (6.5 against 12.2 per volt at tt), and the noise saved there lets a larger tail lower the rest, since every share falls with the pair's gm (0.33 against 0.21 mS at tt). The OTA and the CMFB keep their cells and topology, and stage 1 sets its own sizes on its `xota` and `xcmfb` lines.

| device | before (stage 2's sizes) | after |
|---|---|---|
| tail | W/L 208/8, 26 uA | W/L 320/8, 40 uA |
| input pair | W/L 200/2, 20 fingers | W/L 320/2, 32 fingers |
| folding sinks | W/L 70/18, 7 fingers, 11 uA | W/L 39/20, 6 fingers, 20 uA |
| sink reference (xnbn, xpbn) | W/L 9.8/18 at 1.55 uA | W/L 6.5/20 at 3.3 uA, one sink finger |
| PMOS cascode bias (xnbpc) | W/L 6.45/18 | W/L 1.95/20 |
| NMOS cascode bias (xnbnc) | W/L 1.4/16 | W/L 0.42/9.5, which sets the folding nodes just above the sinks' Vdsat |
| CMFB sinks and loads | W/L 12.7/8 | W/L 4.9/20 |
| CMFB tails | 2.25 uA each | 1.25 uA each |
| CMFB degeneration | 100 kOhm | 300 kOhm |

The sink reference is one sink finger, as in the cell's own sizes, so the mirror ratio is the finger count. The CMFB sinks now make a lower pole at cmc, and the longer degeneration keeps that loop's crossover below it. The stage carries no load capacitors on its outputs, because a detector of 0.5 MOhm settles through the summing nodes and a slower stage costs it gain (doc/detector.md).

## Budget by corner

Each group is referred to the input in nV/rtHz at 20 kHz, total (white / flicker). Every figure is from noise_parts on the schematic. The before column is the deck of commit 81b5df9 run on the cells of commit fd040c9, and the after column the same deck on the cells of commit f7636e8.

| group | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| input pair | 13.52 (11.51 / 7.10) | 11.31 (9.67 / 5.87) | 12.15 (10.13 / 6.71) | 10.06 (8.41 / 5.52) | 14.41 (12.37 / 7.39) | 12.21 (10.53 / 6.17) |
| folding sinks | 17.04 (15.62 / 6.80) | 12.25 (10.31 / 6.62) | 16.24 (14.68 / 6.93) | 12.43 (10.31 / 6.93) | 16.90 (15.54 / 6.65) | 11.66 (9.81 / 6.30) |
| OTA's CMFB sinks | 14.01 (10.00 / 9.81) | 4.34 (3.65 / 2.35) | 13.60 (9.35 / 9.87) | 4.21 (3.54 / 2.28) | 13.84 (9.95 / 9.62) | 4.18 (3.50 / 2.29) |
| CMFB's own devices | below 0.01 | below 0.01 | below 0.01 | below 0.01 | below 0.01 | below 0.01 |
| top sources | 4.34 (4.22 / 1.00) | 2.89 (2.81 / 0.65) | 4.30 (4.18 / 1.04) | 2.77 (2.70 / 0.65) | 4.21 (4.10 / 0.97) | 2.91 (2.83 / 0.66) |
| cascodes | 1.05 (0.78 / 0.70) | 0.73 (0.55 / 0.49) | 1.05 (0.75 / 0.74) | 0.62 (0.44 / 0.44) | 1.02 (0.77 / 0.67) | 0.90 (0.68 / 0.59) |
| tail and bias legs | below 0.01 | below 0.01 | below 0.01 | below 0.01 | below 0.01 | below 0.01 |
| chopper switches | 3.94 (3.94 / 0) | 3.94 (3.94 / 0) | 3.57 (3.57 / 0) | 3.57 (3.57 / 0) | 4.29 (4.29 / 0) | 4.29 (4.29 / 0) |
| pseudo-resistors and reset | below 0.01 | below 0.01 | below 0.01 | below 0.01 | 0.01 | 0.01 |
| stage 2, bias and references | 0.02 | 0.01 | 0.02 | 0.01 | 0.01 | 0.01 |
| white floor Fw | 22.60 | 15.39 | 20.89 | 14.49 | 23.01 | 15.69 |
| flicker at 20 kHz Ff | 13.94 | 9.19 | 13.87 | 9.18 | 13.88 | 9.15 |
| total | 26.55 | 17.93 | 25.07 | 17.15 | 26.87 | 18.17 |
| noise gain | 1.095 | 1.146 | 1.078 | 1.119 | 1.119 | 1.185 |
| pair Cgg (fF) | 892 | 1422 | 819 | 1298 | 988 | 1582 |

The tail and bias legs and the CMFB's own devices drive both sides alike, and the pseudo-resistors sit behind Cf1 far above their corner, so all of them are negligible. The chopper switches are the one part this change leaves alone. Their 3.6 to 4.3 nV/rtHz is the on-resistance of the series and chopping switches in front of Cin1.

At ff, 1.98 V and 85 C with res and cap high (ff_hot_rc_high), where the bias current is lowest for its corner, the same deck reads 30.16 before and 20.20 after (white 26.64 and 17.98, flicker 14.15 and 9.20). There the folding and CMFB sinks fall from 19.65 and 15.45 to 13.63 and 4.90 nV/rtHz.

## Rows on the extracted stage

| figure | tt | ss_cold | ff_hot | ff_hot_rc_high |
|---|---|---|---|---|
| noise.vn_nv before (nV/rtHz) | 27.05 | 25.57 | 27.37 | 30.63 |
| noise.vn_nv after (nV/rtHz) | 18.27 | 17.53 | 18.49 | 20.52 |
| noise.stage1_gain_db before (dB) | 40.143 | 40.088 | 40.175 | |
| noise.stage1_gain_db after (dB) | 40.118 | 40.074 | 40.136 | |

The before figures at tt and at the crossing are from the clean-clone CI run of commit 8390265 and `make crossings` on commit 57b270b, and those at ss_cold and ff_hot from the noise bench on the extracted layout of commit fd040c9. The after figures are the noise bench on the extracted layout of commit f7636e8 (`signoff sim signoff/habchop.toml noise`), and at the crossing of commit 0ff2484, whose stage 1 is the same (`signoff sim records/crossings.toml noise`). The crossing now holds the specification's 30 nV/rtHz with room.

With the white and flicker parts above and r = 1.4, the delivered density comes to about 24.2 nV/rtHz at ff_hot and 23.5 at tt on the schematic floors, against about 35.7 before, inside the 26 nV/rtHz target. The model bench gives the figure that sign-off holds.

## Gain, margins, headroom and current

The faster OTA raises the stage's gain at 20 kHz, with the 104 units of Cin1 unchanged, to 40.144, 40.114 and 40.154 dB at tt, ss_cold and ff_hot (noise bench on the extracted layout of commit 7914b25), up to 0.07 dB above the same stage with 1 pF on each output.

stage1_loops on the extracted stage gives differential margins of 107.6, 107.2 and 108.1 degrees and CMFB margins of 73.5, 77.0 and 69.3 degrees at tt, ss_cold and ff_hot (`signoff run signoff/stage1.toml` on the tree of commit 7914b25, SIGNOFF PASS). At the five crossings (`make crossings_blocks`, same tree, doc/crossings.md) the CMFB margins are 70.9 to 76.7 degrees and the differential ones 106.5 to 109.1. With 0.5 pF across the outputs in place of the later output capacitors, CMFB tails of 1.75 uA and 100 kOhm of degeneration, the CMFB margin read 43.7 degrees at ff_hot (commit 582501a). With the output capacitors removed and 150 kOhm of degeneration it read 49.8 degrees at ff_hot (schematic).

At ff, 1.62 V and 85 C the folding sinks run at 0.353 V of Vdsat with 0.429 V across them, and the NMOS cascodes keep 0.271 V against a Vdsat of 0.117 V, so 154 mV of margin before stage 1's swing of about 16 mV a side (operating point of benches/noise_path.inc at ff_hot_low_vdd, schematic, commit f7636e8). The output common mode sits 87 mV above vcm there, because the CMFB's degeneration leaves it a small error against the current mismatch between corners (+35, -20 and +84 mV at tt, ss_cold and ff_hot, noise bench on the extracted stage of commit 7914b25, where 150 kOhm left +22, -14 and +52 mV). A higher output only adds to the NMOS cascodes' room.

Stage 1 draws 57.9 uA at tt (`make block_currents`, commit f7636e8, extracted), against 46.2 uA before.

The channel at tt with this stage extracted and the other blocks as schematics reads 322.57 mV, 60.072 dB of gain (60.09 dB before), 0.08 uV of offset after trim (-1.74 uV before it, code 64), calibration in 0.906 ms, 0.78 mV of ripple and 168.1 uA of supply current (`make channel`, commit 81b5df9). At ff, 1.62 V and 85 C the stage's gain is 40.086 dB against 40.157 dB before (noise bench, extracted), so the channel's gain at that supply moves by about 0.07 dB, more than at the three corners.
