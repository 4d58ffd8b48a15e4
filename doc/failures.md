# Design failures

Each entry is a failure met while designing, with its cause and the fix the design now carries.

## Calibration logic never reset in the co-simulation

The first channel run started with trim at 000000, rst1 and short_in low and done low, although en was held low from t = 0. Verilator starts every variable at zero and treats no initial value as an edge, so an asynchronous reset that is asserted from power-up never fires. Every register of rtl/habchop_ctrl.sv now clears to zero, and outputs that rest high (rst1, rst2, short_in, g20, trim[5]) are taken from inverted registers. The zero state is the reset state, so the logic is correct from power-up whether or not the reset input has an edge.

## Every Verilator build named its library .so

`ngspice vlnggen` takes the output name from the first argument ending in `.v`, and our sources were all `.sv`, so the library came out as a hidden file named `.so`. The d_cosim wrapper is written as rtl/habchop_cosim.v and listed first.

## Long pfet_01v8 mirrors had no headroom

A long pfet_01v8 needs about 1.16 V of source-gate voltage at 1 uA (1.26 V at ss_cold), which left the bias and bandgap mirrors no room at 1.62 V. Every core and bandgap PMOS is now pfet_01v8_lvt.

## A pfet with l = 40 um has no model bin

The kit's bins stop at 20 um, so ngspice found no model. Two l = 20 devices are placed in series instead.

## bias_ok rose with en low

The start-up sense node, cleared low while the bias is off, read as "current up". The current-up signal is now NOR(sense, en inverted), so it cannot assert while en is low.

## Bandgap start-up let go too early on a slow ramp

The start-up branch sensed the mirror current and released at about 10 % of it. The emitters then sat near 0.1 V, where the amplifier's NMOS pair is off, and on the 1 ms ramp the bandgap only came up near the end. The start-up now senses node na with an nfet_01v8_lvt.

## Bias sinks ran 9 % high

Plain l = 8 um NMOS sinks into lvt diode loads gave 1.093 uA. The sinks are now wide-swing cascodes, with a cascode on the beta multiplier's K device and l = 8 um PMOS.

## bg_ok and bias_ok rose at 0.89 V at ss_cold

On the slow ramp the PMOS-input supply comparator read "ok" while starved, and the reference leg read low while the core still lacked headroom. The comparator now has an NMOS lvt pair with a PMOS load, working near 0.9 V, and a detector on the core's PMOS gate holds "current up" low until the core regulates.

## Startup bench read every bias as never started

A wrong sign on the meter current sent every run down the path for a bias that never starts (1290 us, the whole window), and one figure printed as -0. The sign is corrected and the bench prints magnitudes. A final current below 0.5 uA still reports the whole window, so a dead bias can never pass.
