* second AC stage, 0 or 20 dB around ota_fc
.subckt stage2 vdd vss inp inn rst2 g20 vcm ib_ota ib_cm outp outn

* logic drivers
xprst rst_b rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrst rst_b rst2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgain1 gain_b g20 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngain1 gain_b g20 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgain2 gain_g gain_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngain2 gain_g gain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cin2, 100 fF units
xcinp1 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp2 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp3 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp4 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp5 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp6 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp7 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp8 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp9 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp10 sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn1 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn2 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn3 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn4 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn5 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn6 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn7 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn8 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn9 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn10 sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cf2, one fixed unit a side
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Nine more units a side are switched at their output plates, so they keep no charge
* when the gain changes. Out of the loop they are parked at vcm.
xcfxp1 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp2 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp3 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp4 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp5 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp6 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp7 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp8 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp9 sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn1 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn2 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn3 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn4 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn5 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn6 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn7 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn8 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxn9 sumn platen sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* plate switches, small TGs in series with 900 fF
xnfbp platep gain_b outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfbp platep gain_g outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfbn platen gain_b outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfbn platen gain_g outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpkp platep gain_g vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppkp platep gain_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpkn platen gain_g vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppkn platen gain_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pseudo-resistors across Cf2
* These are plain pfet_01v8 on purpose. The lvt device leaks so much at ff_hot that the
* high-pass corner moves up to tens of kHz.
xprap sump midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprbp outn midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpran sumn midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprbn outp midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset clears Cf and the pseudo-resistor midpoints. The switches are PMOS with their
* wells on the output, so the summing nodes carry no junction leakage to a rail: the
* pseudo-resistors are above 1e12 Ohm and a few fA would move the input common mode.
xprsp sump rst_b outn outn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsn sumn rst_b outp outp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmp midp rst_b outn outn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmn midn rst_b outp outp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* At 20 dB the outputs carry almost no common-mode load, because the demodulator's
* sampling capacitor sits across them. These set the CMFB crossover below its cmc pole.
xccmp outp vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF
xccmn outn vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF

* The demodulator's window resistors hide its sampling capacitor from the outputs,
* so the differential loop gets its own load here to keep its phase margin.
xcdiff outp outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF

* amplifier and CMFB, cut to 20 dB settling in the window
* The main sinks carry only 1.5 uA, because the CMFB sinks take 4.5 uA of each side's 6.
xota vdd vss sump sumn outp outn cmc ib_ota ota_fc tail_w=80 tail_nf=10 pair_w=50 pair_nf=5
+ sinkref_i_w=8 sinkref_w=46 pcasref_w=46 top_w=8 top_nf=1
* 150 kOhm of degeneration lowers the CMFB's loop gain, for 70 degrees at ss, 1.62 V,
* -40 C with the passives low, where the cut stage left 57 with the default 100 kOhm.
xcmfb vdd vss outp outn vcm cmc ib_cm cmfb rdeg_l=150

* estimated wire loads
cwfp sump outn 0.5f
cwfn sumn outp 0.5f
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 10f
cwon outn vss 10f
.ends stage2
