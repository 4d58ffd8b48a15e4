# habchop

habchop is a self-calibrating chopper readout channel for a CMOS terahertz imaging chip, on SKY130. It amplifies the DC response of an antenna-coupled NMOS plasma-wave detector, a few hundred microvolts, by 60 dB and nulls its own offset at every enable. The input is chopped at 20 kHz, amplified by two capacitive-feedback stages (40 dB, then 0 or 20 dB), demodulated by a two-bank sample-and-hold and driven onto 10 pF by a Miller buffer. At enable the detector is disconnected, the input is shorted, and a successive-approximation search sets a 6-bit trim current in the buffer's input pair until the output sits on its reference.

```
             det_on                       c1/c2 (chop)       rst2, g20        sa, sb, bank        trim[5:0], half
               |                              |                  |                  |                    |
 inp --[Rdet]--o/ o--+--[chopper_in]--Cin1--[ota_fc + cmfb]--Cin2--[ota_fc + cmfb]--[sh_demod]--[buf_miller]--+-- out (10 pF)
 inn ----------------+   short_in (inp to inn)    stage1             stage2            two banks     [trim_dac] |
                                                                                                              +--[comp_pre]--[strongarm]--> comp
 clk (320 kHz) --> [habchop_ctrl] --> chop, sa, sb, bank, strobe, rst1, rst2, short_in, det_on, g20, half, trim, done
 [bias] --> 1 uA sinks, bias_ok     [bandgap] --> trim DAC reference, bg_ok     [vref] --> vcm (0.40 VDD), vmid (0.50 VDD) = ref
```

## Results

Every figure below is from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, simulated by ngspice 45 on the PDK's corner models. Each was printed by `signoff sim signoff/habchop.toml BENCH --corner CORNER` on the tree of this landing. The channel figures come from one transient each, with the calibration run by the logic in d_cosim. The mismatch column is the same bench at tt over the 10 fixed seeds that `signoff` draws for the row offset_mismatch.

| row | limit | tt | ss_cold | ff_hot | tt, 10 mismatch seeds |
|---|---|---|---|---|---|
| readout (mV) | 285.2 to 359.0 | 321.6 | 318.8 | 315.7 | 318.1 to 323.1 |
| gain (dB) | 59 to 61 | 60.00 | 60.04 | 59.91 | 59.98 to 60.01 |
| offset after trim (uV) | at most 20 | 1.55 | 2.43 | 1.17 | 0.02 to 3.35 |
| calibration time (ms) | at most 2 | 1.106 | 1.106 | 1.106 | 1.106 |
| supply current (uA) | at most 300, tt | 145.4 | 104.2 | 202.9 | 131.9 to 155.9 |
| ripple (mV, stretch) | below 1 | 0.866 | 0.907 | 0.864 | 0.82 to 0.92 |
| noise at 20 kHz (nV/rtHz), estimate from .noise | at most 30 | 21.3 | 20.6 | 21.4 | |
| stage 1 phase margin, differential / CMFB (deg) | at least 50 | 106.5 / 56.2 | 106.0 / 60.4 | 107.1 / 53.4 | |
| stage 2 phase margin, differential / CMFB (deg) | at least 50 | 76.8 / 55.5 | 81.6 / 58.5 | 74.5 / 52.8 | |
| buffer phase margin in hold, 10 pF (deg) | at least 50 | 73.8 | 73.9 | 71.1 | |
| bias settling after the ramp (us) | at most 100 | 0 | 0 | 0 | |

The channel bench also prints what the search saw. The offset before trim was -3.40 uV at tt, -2.54 uV at ss_cold and -6.09 uV at ff_hot, and between -15.9 and +17.7 uV over the mismatch seeds, where the search found codes 28 to 35 (33 at tt). Calibration takes 22 chopper periods from the release of the reset, so it does not move with the corner.

Rows of the project's own, from the second review of the plan:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| readout with inn at 0.3 V (mV) | 285.2 to 359.0, ss_cold | 321.6 | 318.8 | |
| supply at which bias_ok rises, 1 ms ramp (V) | 1.45 to 1.62 | 1.499 | 1.514 | 1.479 |
| bandgap settling after the ramp (us) | at most 100 | 0 | 0 | 0 |
| largest trim step, referred to the input (uV) | at most 5.0 | 4.937 | 4.981 | 4.874 |
| smaller trim range end (uV) | at least 150 | 152.5 | 154.2 | 150.4 |

The trim bench refers its steps to the input by the gain of both stages at 20 kHz from an .ac of the signal path (59.96 dB at tt). Its mean step is 4.93 uV at tt, and the half cell moves 2.47 uV.

Two further channel runs at tt (`--at vgate=1.6` and `--at vgate=0.68`, which make the detector's channel about 1 and 10 kOhm) read 321.55 and 321.64 mV with 60.00 dB and offsets of 1.53 and 1.62 uV, so the detector is fully off the input during the search.

One channel run takes about 4.5 minutes of CPU at tt and 7 minutes at ss_cold (ss_cold with inn at 0.3 V took 418 s), within the 10 minutes allowed for one run. In a whole `make test` on a fresh clone, with the 14 channel runs and the other benches sharing 8 cores, each channel run took 373 to 499 s of wall time (373 s at ss_cold) and the whole of .ci/run took 971 s, ending in SIGNOFF OPEN with every failure on the pending list.

What is not built yet is listed in `signoff/pending`: the logic's self-checking bench, its reset test and flow, the model, the drift bench, the drawn first stage, the four planted faults, the datasheet, the search after a change of g60 and the slow-ramp channel run.

## Using it

The project needs ngspice 45 with Verilator for d_cosim, the SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which judges every row against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make channel` | builds the logic library and runs the whole channel at tt, with the calibration in the transient |
| `make test` | the tests: lints the logic, then runs `signoff run signoff/habchop.toml` whole and prints `signoff/pending` |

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

## Blocks

Every block is a SPICE subcircuit on the PDK's devices, with its junction areas and estimated wire loads. Three of them, whose devices repeat in long rows (trim_dac, phasegen and sh_demod), are written by short generators in cells/gen, and the rest by hand. Every logic signal enters a block through an inverter of its own, and the bridges of the co-simulation stand for the standard cells' outputs with 150 ps edges.

| block | design | current at tt |
|---|---|---|
| bias | beta multiplier on res_high_po with a start-up branch, six cascoded 1 uA sinks (one for each OTA, CMFB, buffer and preamplifier); bias_ok needs its own current and bg_ok | 9.7 uA |
| bandgap | current-mode bandgap on the vertical PNPs; sinks a 1 uA reference (a bandgap voltage over res_high_po) from the trim DAC; bg_ok needs its current and a supply above about 1.5 V | 6.8 uA |
| vref | res_high_po ladder, vcm = 0.40 VDD and vmid = 0.50 VDD, MIM decoupled | 2.0 uA |
| chopper_in | series switch on inp (det_on), matched always-on switch on inn, short_in from chip-side inp to inn, four transmission gates | 0 |
| ota_fc | folded cascode, pfet_01v8_lvt pair (W/L 200/2), large sinks (252 um2) and top sources (160 um2) for flicker | 36.5 uA |
| cmfb | two pfet_01v8_lvt pairs against vcm, steering a separate small sink pair | 4.1 uA |
| stage1 | chopper_in, 104 units of 100 fF a side for Cin1, one for Cf1, PMOS pseudo-resistors, lvt reset switches | 40 uA |
| stage2 | Cin2 of 10 units, Cf2 of one unit plus nine switched at their output plates, 0.6 pF on each output for the CMFB loop | 40 uA |
| phasegen | non-overlapping chopper phases (17.5 ns at ff_hot) and break-before-make bank controls | dynamic |
| sh_demod | two banks of two 1 pF capacitors, lvt transmission gates | 0 |
| buf_miller | nfet_01v8_lvt pair (W/L 320/1) degenerated by 87 kOhm of res_high_po, Miller capacitor of 2 pF with a nulling resistor | 38 uA |
| trim_dac | 65 units of 25 nA (63 code units, a fixed centring unit, the half unit), each its own W/L 1/20 device | 2.6 uA |
| comp_pre | nfet_01v8_lvt pair (W/L 40/1) with res_high_po loads, gain 12.5 | 10.4 uA |
| strongarm | StrongARM latch with a NAND set-reset latch | dynamic |

The bias is constant-gm, so its sinks move with the corner (0.72 uA at ss_cold, 1.41 uA at ff_hot), and the stage currents with them. The trim step is a 25 nA unit times the buffer's degeneration, and both come from res_high_po of the same width, so the step holds over corners.

## Calibration

rtl/habchop_ctrl.sv divides clk by 16. chop is high for counts 0 to 7, sa for counts 5 and 6, sb for counts 13 and 14, bank toggles at count 15, and the strobe is high at count 10. Its reset is asynchronous while en or bias_ok is low, and every register clears to zero, which is the reset state (outputs that rest high are taken inverted). After the reset is released on clk, the sequence is:

| chopper period | action |
|---|---|
| 0 to 1 | detector off (det_on low), inp shorted to inn (short_in), both stages in reset, g20 forced, trim 100000 |
| 2 | rst1 released, rst2 two clk periods later |
| 4 to 21 | six bits, MSB first, three periods a bit, half cell on; a bit is kept while the comparator finds out at or below ref |
| 22 | done, short_in low, det_on high, half off, g20 follows g60; the code is held until the next reset |

done rises 22 periods (1.1 ms) after the release. In ngspice the logic runs in d_cosim, built by `ngspice vlnggen` from rtl/habchop_cosim.v, a wrapper with one input vector {g60, comp, bias_ok, en, clk} and one output vector.

## Layout of the tree

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; stage1, stage2 and habchop are the levels above the leaf cells |
| cells/gen/ | generators of the three cells with long rows of repeated devices (trim_dac, phasegen, sh_demod); `make cells` rewrites them |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| signoff/ | the configuration, the locked rows (a copy of the lock) and the pending list |
| doc/ | design review table and design failures |
