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

## Folded-cascode outputs collapsed to 0.25 V

The cascode bias was too low, which put the fold node below the sinks' saturation voltage. The bias diode and the sinks were resized.

## OTA gain was only 69 to 75 dB

The pfet_01v8_lvt input pair at L = 0.5 to 1 um has 4 to 10 uS of drain conductance. The inputs are now L = 2 um, the cascodes L = 6 um, and the sinks and top sources get more drain voltage.

## Summing-node DC level undefined

The pfet_01v8 pseudo-resistors pass about 1e-18 A, so the junction leakage of an NMOS reset switch pulled the summing nodes to 0.26 to 0.47 V. lvt pseudo-resistors cured tt but fell to 30 MOhm at ff_hot, which moved the high-pass corner to about 53 kHz. The pseudo-resistors stay pfet_01v8, and the reset switches are now lvt PMOS with their wells tied to the stage output.

## Stage 2 CMFB loop had -3 degrees of margin at 20 dB

The sampling capacitor across the outputs is no common-mode load, so the CM crossover (6 MHz) sat above the pole at cmc (1.3 MHz). Each stage-2 output now has 0.6 pF of MIM to vss, which gives 52.8 degrees at the worst corner.

## Hand runs disagreed with the bench runs

signoff's .spiceinit sets ngbehavior=hsa. Without it, the multi-finger sink mirror read about 9 % off, and the mirror ratio was first tuned to that wrong result. Hand runs now use the same .spiceinit.

## Bench expressions broke on a node name and .noise saved nothing

A node named `and` is an ngspice keyword and breaks expressions, and `.noise` records nothing while a save list is active. The node was renamed and the noise bench clears the save list before `.noise`.

## Largest trim step at ss_cold was 5.01 uV

The trim bench first referred its steps to the input by a nominal gain of 1000. Once it used the measured gain of both stages (59.96 dB at ss_cold), the largest step at ss_cold came out at 5.010 uV. Rdeg was shortened from 86.7 to 86.1 um (0.7 %), which gives 4.981 uV there while the high end of the span at ff_hot stays at 150.4 uV. The window between the two is only about 1.6 % wide, because the top of an offset-binary range is 31 steps, not 32.

## DAC bits drawn as multi-finger devices had a large carry step

Bits built as nf = 2^k devices gave a binary-weighted DNL at ss_cold, with a 6.08 uV MSB carry step against a 4.94 uV mean, because the kit's corner threshold shift scales with total width. Every unit is now its own W = 1 um instance, and the DNL is 0.02 LSB.

## Trim step 7 % above the hand estimate

The step came out 7 % above 2 Iu (Rdeg + 1/gm), because body effect adds to the degeneration. Rdeg was set in simulation, with the same res_high_po width as the bandgap's resistors so that the step tracks over corners.

## Buffer and DAC diodes sat outside the bias interface window

A pfet_01v8 diode on ib sat 1.15 to 1.26 V below vdd. The ib diode, the loads and the output device are pfet_01v8_lvt. DAC units at L = 24 um had no model bin (pfet_01v8_lvt stops at 20.2 um) and are now L = 20 um.

## Buffer input pair left 50 mV of tail margin at ss_cold

With W = 40 um at 10 uA a side and inn at vmid - 150 mV, the tail had about 50 mV. The pair now runs 6 uA a side at W = 320 um, L = 1 um, with a larger Rdeg, which leaves 140 mV.

## c1 was active during the wrong phase

phasegen had three inverters between p1 and c1, so c1 was active while chop was 0. c1 is now driven from c1b through one inverter.

## Trim bench control loop lost its results

In the ngspice control language `<` and `>=` are redirections, and vectors made in an op plot vanish with it. The loop uses `lt` and `ge` and keeps its results in the const plot.

## Stage 2 lost its loop gain at ff, 1.62 V and 85 C

A channel run at that crossing read 59.13 dB. At 85 C with the fast process the folding sinks (W/L 14/18 at 15 uA) had a vdsat of 0.42 V, so the fold node sat near 0.46 V. On stage 2's low swing (0.50 V) that left the NMOS cascode 0.10 V short of saturation. A higher vcm was not an option, because the PMOS input pair and the CMFB pairs have no room for it at ss_cold. The sinks are now W/L 70/18 (vdsat 0.19 V there), and a wider cascode-bias diode (W 1.4 um) brings the fold node down to about 80 mV above the sinks' vdsat. The cascode now keeps at least 109 mV on the low swing at the three locked corners and at ff, 1.62 V and 85 C, where the channel reads 60.01 dB on the schematic. The wider sinks carry more gm, which raised the noise estimate from 21.3 to 26.6 nV/rtHz at tt. Sinks at L = 9 um with the same area were noisier still (29 nV/rtHz), so the length stayed at 18 um.

## Both CMFB loops had about 20 degrees, and their benches showed 55

The first loop benches opened the CMFB loop at cmc with 1 GH and 1 F and drove the OTA's CMFB sink gates straight from the source. Their gate capacitance then never loaded cmc, and the pole that it makes with the CMFB diode sat unseen near the CM crossover. Once the benches spliced a double-injection probe into the stage netlists, the CMFB margin read 17.7 to 23.7 degrees in stage 1 and 19.3 to 24.4 degrees in stage 2. A common-mode current step into the unprobed stage rang with a damping ratio of about 0.17, which agrees. The CMFB now mirrors 1:1 into the OTA's CMFB sinks with 4.5 uA in its diode, both at L = 8 um, and two 0.2 pF capacitors from the outputs to cmc put a zero near the cmc pole. The CMFB margins are now 64 to 70 degrees in stage 1 and 62 to 68 degrees in stage 2 on the schematic.

## Wide CMFB sinks pulled the cmc pole down

The first attempt at the sink headroom widened the CMFB sinks with the folding sinks (W/L 30/18 at a 1:3 mirror). That multiplied the gate capacitance on cmc by five, and stage 2's CMFB margin fell to 27 degrees in the old bench. The CMFB devices now run at L = 8 um.

## A 1:1 CMFB mirror left the output common mode 34 mV high

With the mirror at 1:1 and the original 300 kOhm degeneration, the CM correction per volt dropped threefold. A mismatch of 2 % between the sink and tail currents then moved the output common mode by 70 mV, and the systematic part left it 34 mV above vcm at tt. The CMFB tails now carry three times the current across a third of the degeneration (100 kOhm), which keeps the linear range and triples the correction. The sink bias diode is 2 % narrower than a sink finger, which centres the common mode within 6 mV at the three corners.

## MIM units too close in the first array

The first array placed the units at a 9.2 x 8.0 um pitch and ran metal3 between the plates, which gave about 16,000 capm spacing errors in both DRC decks. The units now sit at a 10.0 x 8.6 um pitch with no metal3 near any capm. The plates are joined on metal4 through the generator's via3 stub, the buses run on metal5, and a single capacitor turns to metal3 at least 1.8 um from its plate.

## Metal3 and metal4 below minimum area

Drops of zero length and tracks with a single via left 220 minimum-area errors. Every drop now has at least 0.6 um of metal3 and every track 0.4 um of metal4.

## Magic found no room for via1 contacts when writing GDS

Via centres off the 5 nm grid gave 0.255 um cuts, which Magic refused. Every via centre is snapped to the grid.

## Metal1 spacing on the narrow devices

On the 0.42 and 0.56 um devices the via on a source or drain strip came 0.105 um from the gate contact. Source and drain now leave sideways on metal1 and drop to metal2 outside the guard ring.

## Vias of one net collided after a change of bias sizes

Two drops of one net landed 0.04 um apart on the same track, and narrow multi-finger devices had their source and drain bars too close. Drops of one net now either share an x or keep full spacing, and narrow fingers use flat vias with the via2 pad along the bar.

## LVS lost the CMFB after its redesign

After the CMFB moved to a 1:1 mirror with feedforward capacitors, LVS found five MIMs in the layout against seven in the schematic and left cmc unmatched. The size table took the new devices, the two capacitors were drawn, and the dump diode moved back into the cmc row.

## The loop bench found no CMFB diode in the extracted stage

The splice took a transistor's first node as its drain, but Magic writes the cmc diode with its source first (vss cmc cmc vss). A transistor now counts as the CMFB diode when its gate is on cmc and either channel node is too. The extracted-netlist test case writes the diode the same way.

## Trim range at ff_hot fell below 150 uV

Once stage 2 kept its loop gain at ff_hot, the path gain there rose from 59.9 to 60.03 dB, and the trim bench, which refers the steps by that gain, read the upper range end at 148.7 uV (trim_span, at least 150). The first cut had met the row only through that gain deficit. The step itself spreads 3.4 % from ss_cold (4.97 uV mean, 4.98 uV largest) to ff_hot (4.81 uV), so a change of Rdeg moves both ends together and cannot meet trim_step at ss_cold and trim_span at ff_hot at once. The offset-binary range was 32 steps down and 31 up from code 100000, because a fixed unit on tl centred the DAC there. That unit is gone, so code 100000 is balanced only with the half cell on (as during the search), every final code sits half a step up, and the range is 31.5 steps either side of zero. The trim bench now measures both ends from that balanced point, and reads 151.1 uV at ff_hot with the largest step unchanged (4.98 uV at ss_cold). The residual after the search stays within half a step, because the search still runs with the half cell on. The channel bench reads the offset before trim in the first bit's trial, where the DAC is balanced, rather than before the search with the half cell off.

## Slow-ramp supply at done fell outside the run

The slow-ramp bench first read the supply at done at a time that the control language rounds, which at ss_cold fell past the last point of the run and voided the measure. It now reads the supply at the crossing of done itself.

## Noise above 30 nV/rtHz at ff, 85 C with res and cap high

The wide folding sinks that keep stage 2's cascodes saturated carry more gm, and with res and cap high the constant-gm bias runs lower, so the input pair's gm drops too. The noise estimate reads 30.16 nV/rtHz at that passives crossing (sinks 25.0, input pair 15.5 nV/rtHz), against 26.6 at tt and 26.9 at ff_hot. A row cannot hold a passives crossing, so the figure is listed in doc/crossings.md and on the pending list.

## The model read stage 1's gain 0.15 dB high

The first model counted the MIM units and Magic's wiring capacitors on each summing node and missed the junction and overlap capacitance of the reset switch and the pseudo-resistors, about 1 fF across each Cf1 of 6.6 fF. The model bench now finds those devices by their nets and measures a copy of each at its operating point, together with their leakage, which tilts each held half period. The model then lands within 0.1 dB of its transistor run at every corner (doc/model.md).

## Comparator decisions see about 10 uV of noise

The model's calibration over 1,000 draws ends outside 20 uV in 11 draws (yield 98.9 %, model at tt) once the noise of the held output is counted, against none without it. Each bit is decided from a single strobe, and each held value carries the first stage's noise folded from its 328 kHz noise bandwidth into the 20 kHz sample rate, 9.8 uV at the input. Devices are silent in transient, so the channel bench and its mismatch run cannot show this. A decision taken by the majority of one strobe in each of the bit's three periods would cut the tail, but the specification has the latch decide once every few chopper periods, so the logic keeps one strobe a bit. The figure stands on the pending list and in the datasheet.

## Channel runs too long for the CI budget

With the extracted first stage, each of the 15 channel runs took 798 to 874 s in CI, and the clean-clone run of commit a0b8978 took 1819 s and 219 minutes of CPU, over the 30 minutes and 190 minutes of the budget. A profile of the first 0.4 ms at tt showed that the device load took 94 of the 128 s and that almost all time steps sat at the clock's edges, about 20 of them after every edge of clk, falling edges included, because the 0.2 pF pad load on clk behind its 1 kOhm source left an RC tail that the time-step control followed down to 17 ps. Gear integration (57 % slower), a 1 us step limit (6 % fewer iterations) and a smooth clock without breakpoints (18 % more iterations) did not help. Without the pad capacitance the iterations fell by 23 %, and the logic's input sees the same edge. The bench also stopped reading 100 us past the settling it needs, which ends the run at 1.43 ms in place of 1.6 ms.

## A one-period readout window missed half of the ripple

When the readout and offset windows were cut to one chopper period each, the ripple fell from 0.92 to 0.81 mV at tt and the stretch row ripple read as met at every corner. The two hold banks swap in turn, and their steps at out differ (0.80, 0.90 and 0.84 mV at three successive swaps in the gain-change record at tt), so a window of one period sees only one bank's swap. Both windows now span two periods, one swap of each bank.

## Ripple at ss_cold moved with the readout window

The stretch row ripple read 1.091 mV at ss_cold in the CI run of commit a0b8978 (window 1.25 to 1.35 ms) and 0.903 mV in that of commit ecf2ab0 (window 1.20 to 1.30 ms, no pad capacitance on clk). The step at each bank swap differs by about 0.1 mV from swap to swap, so the figure depends on which swaps the window holds. The cause of the spread between swaps was not isolated, and the row, which gates nothing, is now met with 7 % to spare at ff_hot.

## KLU gave one bank a wrong held charge

A copy of the channel bench that differed only in inert parts read 300.37 mV at tt against 322.02 mV, because under `.options klu` the voltage across bank 1's hold capacitors jumped by millivolts in single time steps while both its plates saw only off switches and the buffer's gate. KLU keeps the pivot order that it chose at the DC operating point, where bank 1's plates floated, and reuses it once they conduct. With the default sparse solver the copy and the bench agree in every period, so the bench's earlier figures were right by chance. Every deck now runs the default solver, and the logic holds sa and sb high in reset, so the sampling bank's plates sit on stage 2's outputs at the operating point. The channel run at tt (`signoff sim signoff/habchop.toml channel --corner tt --samples 0`, three runs at once on this 8-core machine, commit c02aa91) took 152 s of CPU a run with KLU and 215 s without it.

## Window resistor with no margin on the step answer

The first window resistors had 20 legs of 175 kOhm on each stage-2 output line (3.5 MOhm). The demodulator's block deck (benches/demod_window.sp) read an RC of 8.95 us at ss_cold, so each capacitor kept beta = 0.1745 of its old value against at most 0.178 for 0.1 % of a step within 8 periods. The legs are now 165 kOhm (3.3 MOhm a line), which gives 7.05 us and beta = 0.109 at tt, 8.54 us and 0.160 at ss_cold, and 5.80 us and 0.068 at ff_hot.

## Tracked windows looked several percent off in the block deck

The first block deck started its chopped stand-in for stage 1 at 2 us from an operating point with a static input and took the first two periods as tracked. Their held values read 2 to 6 % away from the settled value, because those windows saw stage 2 coming up from that operating point, not a release. The trapezoidal rule also left an error that alternated at every time step, several mV on the sampling switches' gates, the line nodes and the plates. A copy with the old demodulator alternated the same way, so it is not the window resistors. The deck now holds stage 2 in reset and releases it two clk periods into period 2, as the logic does, keeps track high through period 3, and integrates with Gear. The tracked windows then read within 0.10 to 0.13 % of the settled value at the three corners.

## Trim DAC units at L = 80 um had no model bin

The first seven-bit cut drew each unit as a pfet_01v8_lvt of W = 1, L = 80 to push it toward strong inversion, and ngspice found no model, because the kit's bins stop at L = 20 um. The unit is now W = 4, L = 20.

## Four times the unit area did not halve the unit's mismatch

A pfet_01v8_lvt unit of W = 4, L = 20 at 15 nA spread by 2.24 % at ss_cold against 2.85 % for the six-bit unit (W = 1 at 25 nA), not half of it. The wider unit runs deeper in weak inversion, where gm/Id is highest, so its threshold mismatch costs more current. The unit is now a pfet_01v8 of the same size, whose threshold matches about twice as well in the kit, at 1.56 %.

## Hand runs of the bandgap's spread read 5.8 % instead of 4.4 %

The first runs of 40 bandgaps with mismatch were made without signoff's .spiceinit, as once before, and read an itrim spread of 5.8 % at ss_cold. With ngbehavior=hsa it is 4.4 %, which agrees with the trim DC bench's samples.

## Enlarging the bandgap's itrim leg did nothing for the reference's spread

The itrim leg's mirror at four times the area left the spread at 4.5 % at ss_cold, because the spread comes from the core. The error amplifier and the core sources at four times the area bring it to 2.7 %. The core is shared with bg_ok and the start-up, so it was left as it was, and the DAC's step is chosen to hold with 4.4 %.

## Buffer input pair missed 100 mV of tail margin on one seed

With seven bits at 3.0 uV the code range moves inn to vmid - 194 mV, and the buffer's own offset adds to it. The DC bench read 98.7 mV at ss_cold on sample 3 of 10. The mirror load, which set most of the 11 mV sigma of offset, is now four times the area (5.7 mV), and the pair is twice as wide, which lowers its Vgs by about 17 mV. The least margin over the same samples is now 119.8 mV.

## A .dc sweep of the code was slower than a loop of .op runs

Decoding a swept code voltage into the seven bits with B-sources and running one .dc took 112 s at ss_cold, against 80 s for the loop of 129 .op runs, with equal figures. Each .op falls back to gmin stepping after its direct Newton attempt fails, so the bench skips that attempt (option noopiter), which brings a run to about 65 s.

## Burst recovery at ff_hot

The burst bench misses its 0.1 dB at ff_hot (0.104 dB, 316.88 mV after against 320.69 mV before), and a copy of it with the old point-sampling demodulator misses by more. The 5 mV burst drives stage 2 into its rails, its summing nodes leave virtual ground, and the pseudo-resistors across Cf2 conduct hard. Stage 2's output comes out with a differential offset of about 0.65 V that decays over about 0.7 ms, and while it lasts one phase clips and the held output reads low. The window adds nothing visible here, since beta is 0.06 at ff_hot. The fix belongs to stage 2 (a faster or clamped recovery of its summing nodes) and is open. At tt and ss_cold the burst holds (0.004 and 0.034 dB).

## Stage 2's differential margin without a load across its outputs

With the sampling capacitor behind 3.3 MOhm a line, stage 2's outputs carry no differential load at its loop's crossover. A copy of the stage-2 loop bench with that load reads 43.3 degrees at tt, 43.7 at ff_hot and 39.4 at ss_cold at the 0 dB setting, against 66.5 to 69.7 degrees with the 1 pF straight across the outputs that the bench assumes. The old demodulator also left the outputs unloaded outside its windows, where stage 2 settles after each chopper edge, so the bench never saw that case. About 0.5 pF of MIM across stage 2's outputs gives 56.0 degrees at tt and 52.1 at ss_cold. The fix is in the next note.

## Stage 2 lost its differential margin behind the window resistors

The stage-2 loop bench loaded the outputs with the old demodulator's 1 pF sampling capacitor directly. Behind 3.3 MOhm of window resistor a line, that capacitor no longer loads the outputs at the loop's crossover, and a copy of the bench with the real input of the demodulator read 43.3, 39.4 and 43.7 degrees at tt, ss_cold and ff_hot at the 0 dB setting. The bench now loads stage 2 with the demodulator's input as it is (window resistor, line node, switch and capacitor), and stage 2 carries 1 pF of MIM across its outputs, which brings the worst differential margin back to 60.3 degrees at ss_cold (`signoff sim signoff/habchop.toml stage2_loops --corner tt,ss_cold,ff_hot --samples 0`, schematic).

## The ripple counted the banks' settling

With the averaging windows, the channel bench first read its output over the seventh and eighth periods after the source's step, where one bank has taken three samples of the new level and the other four. Their held values then differ by (beta^3 - beta^4) of the 320 mV step, about 1.1 mV at ss_cold, and the ripple row read 1.33 mV there (0.995 mV at tt, 1.77 mV at the crossing ff, 1.98 V, 85 C with res and cap high, where beta is largest). The readout window now holds the eleventh and twelfth periods after the step, where the banks differ by 0.03 mV at ss_cold, at the cost of 0.2 ms more in every channel run.

## The first quiet stage sat at 0.40 V of common mode

With the sinks moved to a high overdrive, the first cut's sink reference was not one sink finger at the sinks' density, so the folding sinks carried more than the pair and the top sources supply and the CMFB ran out of range. The common mode fell to 0.40 V. The reference is now exactly one sink finger (6.5/20) carrying 3.3 uA, and the CMFB sinks and cascode bias legs run at the same density, which centres the common mode within 52 mV of vcm at every corner (noise bench, extracted).

## Hand decks gave the wrong mirror ratios

Scratch decks run by hand, outside signoff, lacked the `.spiceinit` that signoff writes (ngbehavior=hsa), which changes how ngspice scales multi-finger devices, so the mirror ratios of the resized first stage came out wrong. Every scratch run now uses the same `.spiceinit`, and sizes are only trusted from `signoff sim`.

## The quiet sinks took the cascode out of saturation

At ff, 1.62 V and 85 C the first cut's sinks (Vdsat about 0.40 V) lifted the fold node to 0.60 V, the NMOS cascodes left saturation and stage 1's gain fell to 38.06 dB. Wider sinks (39/20, Vdsat 0.353 V there) and a lower cascode bias (xnbnc 0.42/9.5) leave the cascodes 154 mV of margin at that crossing (schematic).

## The faster first stage raised the gain at 20 kHz

The 40 uA pair gave stage 1 more bandwidth, and the gain at 20 kHz rose by up to 0.078 dB at ss_cold against the previous design. A 1 pF MIM capacitor from each output to vss brings the gain back within 0.04 dB of the earlier figures, so Cin1 keeps its 104 units.

## The high-overdrive CMFB sinks cost the CMFB its margin

With CMFB sinks of 4.9/20 the pole at cmc moved down, and the first cut's CMFB loop read 43.7 degrees at ff_hot. The output capacitors above slow the CMFB loop, and CMFB tails of 1.25 uA with 150 kOhm of degeneration bring it to 64.3 to 70.7 degrees at the three corners and 65.6 to 70.5 degrees at the four crossings (stage1_loops, extracted).

## The drawn first stage could not follow a size change

The wiring of layout/stage1.tcl had been frozen at fixed coordinates, so the new sizes left wires where the devices were no longer. The script finds its wiring by its track search again, so a size in the table at its top redraws its own wires. The wider tail then ran into the CMFB's degeneration resistors (DRC errors and a vdd to ib_ota short in LVS), and the resistors are now placed from the pair row's width with the tail started below them.

## A planted fault of the sink geometry alone broke the operating point

The first cut of the planted fault changed only the sinks of stage 1 back to stage 2's geometry. Its bias legs no longer matched, stage 1's gain fell to 5 dB and the noise row read 17.5 nV/rtHz, which says nothing of noise. With the bias legs kept in step the noise row read 19.5, which no row catches. The fault now puts stage 1 back on stage 2's sizes as a whole (schematic and layout table), which is the slip it stands for, and the noise row reads 27.05 / 25.57 / 27.37 nV/rtHz there, within its 30, so the delivered-density row is the one that must catch it.

## chop flipped while both windows were open after a release

The falling-edge register of chop ran as soon as the reset was released, while the windows' registers still held both windows open from reset, so chop flipped with both banks tracking in count 0 of the first period. chop then moved only in counts 0 and 8 with both windows closed. It has since moved back to the rising clk edge, at the edge at which the ending window closes, with phasegen holding the chopper's switches back by about 90 ns (see the next notes).

## The model bench stopped on the sized OTA and CMFB

Once ota_fc and cmfb took their sizes from instance parameters, benches/loops.py refused to flatten them, and the model bench, stage2_loops and stage1_loops on the schematic stopped. The flattening now carries instance parameters and evaluates the sizes, with tests.

## The window weights underflowed with a short RC

The model weights the gain over the window by the bank's RC kernel. With a very short RC the kernel's early weights underflowed and the normalisation divided by zero. The weights are now taken relative to the window's last point, with a test.

## The model's floor came from stage 2's OTA

Once the OTA took its sizes from instance parameters, the model bench's OTA block run used the cell's defaults, which are stage 2's sizes, so its first-stage floor stayed at the old 24.2 nV/rtHz at ff_hot while the redesigned stage's own .noise read 18.49, and its delivered density could not tell a stage with stage 2's sinks from the quiet one. The bench now reads the sizes on each stage's own instance lines and runs one OTA with its CMFB a stage, each with its own load.

## The model's floor read 6 % low

The first split of the floor read 17.13 nV/rtHz at tt against 18.27 from the noise bench. The OTA's flicker falls more slowly than 1/f, so a fit from 100 Hz read about 4 % low at 20 kHz, and the chopper's switches (about 0.95 kOhm in all, 3.9 nV/rtHz) were missing. The bench now reads the OTA's density at 20 kHz directly and runs chopper_in held in phase c1 through .noise, which brings the model within 0.5 % of the noise bench at the three corners.

## Stage 1's load counted the CMFB's feed-forward capacitors

The extracted first stage is flat, so the CMFB's 0.2 pF feed-forward capacitors from the outputs to cmc showed up as load on the outputs (2.40 pF in place of 2.17 pF at tt). Capacitors to nets that only the OTA and the CMFB touch are now left out of the stage's load.

## Windows that opened 4.7 us after the chopper edge cost a high-resistance detector its gain

The first cut of the six-clk windows moved the chopper phase to the falling clk edge half a clk period after each window closed. The windows then opened 1.5 clk periods (4.7 us) after the edge, earlier than the 6.25 us of the five-clk windows, and saw more of the detector charging Cin1 through its own resistance. The detector record at 502 kOhm and ss_cold read 58.81 dB and 12.29 uV after trim (`make detector_corners`, commit ae87a45), below the 59.24 dB of the earlier windows and the gain row's 59 dB. The chopper phase is now back on the rising clk edge, where the window of the half period closes, and phasegen holds the chopper's switches back by an RC of res_high_po and MIM (90 / 113 / 71 ns after the sampling switch opens at tt / ss_cold / ff_hot, `make phasegen_overlap`), far more than the 25 ns of skew that the flow allows the logic's outputs. The windows keep their six clk periods and open 6.25 us after the edge.

## The first chopper rise falls on the first bank swap

With `chop <= ~count_next[3]` the chopper phase first rises at the first clk edge after the release, as the count enters 1, which is also the edge of the first bank swap. The logic bench's check that no bank swaps at a chopper edge failed there in every case and nowhere else. At that edge both windows are closing, both stages are held in reset and track is high, so nothing is sampled, and the bench skips that one edge with its reason given beside the check.

## A bank-swap check in the logic bench that never ran

A bare `always @(bank)` in the logic bench, which recorded the time of each bank swap, is built by Verilator as combinational logic, so it never ran at a swap and its check could never fail. A copy of the logic with the swap moved to count 0 exposed it. The bench now names both edges, `always @(posedge bank or negedge bank)`.

## Stage 2's CMFB lost its margin at the passives crossing

Once stage 2 was cut to 26.4 uA, its CMFB loop read 57.4 degrees at ss, 1.62 V, -40 C with res and cap low (`make crossings_blocks`, commit d544a68), within the specification's 50 but short of the 60 degrees that every loop is designed to keep, and 60.5 degrees at ff_hot at 20 dB. The lower tail current slowed the stage's own output pole while the CMFB kept its full loop gain. Its CMFB now has 150 kOhm of degeneration in place of 100 kOhm, as stage 1's has, which reads 70.9 to 81.1 degrees at the four crossings and 73.3 to 78.9 degrees at the three corners (stage2_loops, schematic), with stage 2's output common mode within 8 mV of vcm (noise bench).

## A detector of 0.5 MOhm missed the gain row at the fast, hot, low-supply crossing with res and cap high

At ff, 85 C and 1.62 V with res and cap high, the channel with a detector of 498 kOhm read 58.99 dB and 15.3 uV after trim (`make detector_crossing`, commit ce81a89, extracted first stage), against 60.01 dB with the bench's 3 kOhm detector at the same corner. The detector charges a plate of Cin1 through its own channel after every chopper edge, and the windows, which open 6.25 us after the edge, take in the tail of that settling. High passives make it worse three ways: Cin1 is larger, the window RC is longer, so the window weights its early part more, and the constant-gm bias runs the stages slower.

We split the loss with one change at a time on copies of that run's netlist (same corner and detector): the window resistors at 0.6 times their length read 59.31 dB, every bias current 32 % higher 59.25 dB, stage 1's bias alone 32 % higher 59.12 dB, stage 2's alone 59.06 dB, the windows at counts 3 to 7 and 11 to 15 59.35 dB, and stage 1 without its 1 pF output capacitors 59.24 dB (60.05 dB with 3 kOhm). The stages settle in series with the detector, so stage 1's own settling time adds to the tail that reaches the window. Shorter windows or a shorter RC raise the held-output noise and, with the RC kept, the step answer at ss_cold (beta 0.24 for five-clk windows), and more current breaks the supply budget, so stage 1 lost its output capacitors. Without them its CMFB loop read 49.8 degrees at ff_hot (schematic), because they had slowed that loop too, so its degeneration went from 150 to 300 kOhm, which gives 69.3 degrees at ff_hot on the extracted stage.

The crossing now reads 59.26 dB and 13.7 uV, ss_cold 59.33 dB and ff_hot 59.87 dB (commit 7914b25). The first stage's gain at 20 kHz rises by up to 0.07 dB at ss_cold (noise bench), and the model's held-output ratio at ff_hot from 1.354 to 1.376.
