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

RESULTS_TABLE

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

## Layout of the tree

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; stage1, stage2 and habchop are the levels above the leaf cells |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| signoff/ | the configuration, the locked rows (a copy of the lock) and the pending list |
| doc/ | design review table and design failures |
