# Trim DAC

The trim DAC steers PMOS unit currents between the two load nodes of the Miller buffer's input pair (tl and tr), and the buffer's degenerated pair turns the current difference into an offset at its input. It has seven bits in offset binary and a half cell. Bit k owns 2^k units, so there are 127 code units and one half unit. A 1 on a bit sends its units to tr, a 0 sends them to tl. The half cell puts its unit on tl while half is high and dumps it to vss while it is low, so it is worth half a step. Code 1000000 with the half cell on is the balanced DAC, and the final codes span 63.5 steps either side of it.

| port | function |
|---|---|
| vdd, vss | supply |
| t6 .. t0 | code, offset binary, MSB first |
| half | half cell, on during the search |
| iref | reference current in from the bandgap's itrim sink (1 uA at tt) |
| tl, tr | outputs to the buffer's load nodes |

Every unit is its own pfet_01v8 of W = 4 um, L = 20 um, and the reference diode is 65 such units in parallel, so a unit carries itrim / 65 (15.2 nA at tt). One unit moves the buffer input by its current times about 202 kOhm (twice Rdeg, the pair's 1/gm and its body effect), which gives a step of 3.09 uV at the channel input at tt (trim bench, commit ae87a45). Each bit's units share one drain node behind a pair of pfet_01v8_lvt steering switches, and each logic input has two inverters of its own. cells/gen/trim_dac.py writes the cell.

## Why these sizes

The step has to stay under 5.0 uV and the smaller range end above 150 uV at 3 sigma of the kit's mismatch, at every corner. Two spreads matter. The reference current moves every step and both range ends together, and the unit mismatch moves single steps, worst at the major carry from 0111111 to 1000000, where 64 units replace 63.

We ran blocks of many identical devices with the kit's mismatch on (one operating point each, ngspice with signoff's .spiceinit) to get the sigmas below. The unit figures come from 250 mirror outputs at ss_cold and 60 at ff_hot, and the reference from 40 bandgaps at each corner.

| quantity | ss_cold | ff_hot |
|---|---|---|
| six-bit unit, pfet_01v8_lvt W = 1 L = 20 at 25 nA | 2.85 % | |
| pfet_01v8_lvt W = 4 L = 20 at 15 nA | 2.24 % | |
| chosen unit, pfet_01v8 W = 4 L = 20 at 15 nA | 1.56 % | 1.05 % |
| bandgap itrim | 4.44 % | 3.27 % |
| bandgap itrim with its error amplifier and core sources at 4x area | 2.65 % | |
| bandgap itrim with its itrim leg at 4x area | 4.53 % | |

Four times the area of the lvt unit gains little, because at 15 nA the wider device sinks into weak inversion, where its gm/Id is highest. The pfet_01v8's threshold matches about twice as well (5.9 against 10.9 mV um in the kit), so the chosen unit is a pfet_01v8 at four times the old unit's area. Its diode sits 1.13 V below vdd at ss_cold, which still leaves about 0.34 V across the bandgap's itrim cascode.

The itrim spread comes from the bandgap's core, not from its itrim leg. Enlarging the leg's mirror changed nothing, while enlarging the error amplifier and the core sources brought it from 4.4 % to 2.7 %. The leg is therefore left as it was.

With these sigmas at ss_cold, the major carry spreads by 1.56 % x sqrt(127) = 17.6 % of a step, and together with the reference that is sqrt(17.6^2 + 4.4^2) = 18.1 %. The nominal step there is 3.05 uV, so the largest step at 3 sigma is 3.05 x (1 + 3 x 0.181) = 4.71 uV. The smaller range end is least at ff_hot, 186.3 uV nominal, and the reference takes 3 x 3.27 % = 9.8 % from it at 3 sigma, which leaves 168 uV. At ss_cold the same sum gives 193.1 x (1 - 0.133) = 167 uV. A nominal step of 3.3 uV would put the largest step at 5.2 uV, which is why we stay near 3.0 uV.

## Input-pair excursion

Every step is a step of the buffer's input, so the code range moves inn over vmid -+194 mV at ss_cold, plus the buffer's own offset. The tail sinks have the least margin at code 0, where inn is lowest. Three choices in buf_miller keep 100 mV there:

- The mirror load is drawn at W = 40 um, L = 4 um, four times the old area. Its mismatch dominates the buffer's offset, which fell from 11.0 to 5.7 mV sigma at ss_cold (30 buffers, one operating point).
- The input pair is W = 640 um, which lowers its Vgs by about 17 mV at ss_cold against W = 320 um.
- The tails carry 5 uA a side at tt (3.6 uA at ss_cold, where the constant-gm bias is lowest). That is the least current that holds gm Rdeg at 10 or more at every corner (11.8 at ss_cold, 13.0 at tt and 14.3 at ff_hot, from an operating point of the buffer with its references), and the less current, the less the pair's Vgs and the sinks' Vdsat.

We take the spread from the mismatch samples of trim_dc rather than from the device sigmas, because the samples hold every source at once. Over the ten samples at ss_cold the margin has a mean of 133.0 mV and a standard deviation of 7.3 mV, so its 3-sigma end is 111.3 mV. With the earlier buffer (6 uA tails) the same samples read 138.1 and 13.1 mV, a 3-sigma end of 99 mV, against the 31 mV that the device sigmas had suggested for three sigma.

## Benches and results

benches/trim_dc.sp is the output stage at DC: the buffer in unity gain through a closed hold switch, the DAC, the bandgap, the bias and vref. It measures the gain of both stages at 20 kHz with an .ac in one static chopper phase, as the trim bench does, and then runs one .op at each of the 128 codes and one at the balanced DAC. It prints the steps and range ends referred to the channel input, and pair_margin_mv, the least Vds - Vdsat over every code of the input pair (pair_margin_pair_mv) and of its tail sinks (pair_margin_tail_mv). A run takes about 70 to 100 s. benches/trim.sp is the same path and keeps the specification's rows at the three corners.

The figures below are from `signoff sim` with the first stage extracted and the other blocks as schematics, on commit ae87a45 (the buffer with 5 uA tails, trim_dc without the extra 1 pF across stage 2's outputs).

| bench | corner | largest step (uV) | smaller range end (uV) | least margin (mV) |
|---|---|---|---|---|
| trim | tt | 3.10 | 195.4 | 260.2 (tail) |
| trim | ss_cold | 3.16 | 199.9 | 132.8 (tail) |
| trim | ff_hot | 3.03 | 190.7 | 377.4 (tail) |
| trim_dc, 10 samples | ss_cold | 3.17 to 4.03 | 180.7 to 208.9 | 119.4 to 144.6 (tail) |

The ten samples at ff_hot have not been rerun on this buffer. With the earlier buffer they read 2.89 to 3.50 uV, 174.0 to 192.1 uV and 363.9 to 398.7 mV (commit 2730026).

The planted fault tests/faults/dac_unit_old_size.patch leaves one unit of bit 5 as the six-bit DAC's pfet_01v8_lvt of W = 1, L = 20. On the shared gate it carries many units' worth of current, and trim_step_mismatch reads 77.0 to 79.2 uV at ss_cold and 66.5 to 66.9 uV at ff_hot (two samples each).
