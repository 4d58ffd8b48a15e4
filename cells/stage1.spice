* first AC stage, 40 dB capacitive gain around ota_fc
.subckt stage1 vdd vss inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota ib_cm outp outn

xchop vdd vss inp inn det_on short_in c1 c1b c2 c2b mp mn chopper_in

* reset driver
xprst rst_b rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrst rst_b rst1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cin1, 104 units of 100 fF a side, each its own instance for mismatch. The four
* units above 100 make up the loss to Cf1 wiring and finite loop gain (0.25 dB).
* Top plates (first terminal) sit on the summing nodes, so the bottom-plate
* parasitic hangs on the chopper side, which is driven.
xcinp1 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp2 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp3 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp4 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp5 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp6 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp7 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp8 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp9 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp10 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp11 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp12 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp13 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp14 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp15 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp16 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp17 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp18 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp19 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp20 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp21 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp22 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp23 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp24 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp25 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp26 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp27 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp28 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp29 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp30 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp31 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp32 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp33 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp34 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp35 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp36 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp37 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp38 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp39 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp40 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp41 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp42 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp43 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp44 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp45 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp46 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp47 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp48 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp49 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp50 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp51 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp52 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp53 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp54 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp55 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp56 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp57 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp58 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp59 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp60 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp61 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp62 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp63 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp64 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp65 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp66 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp67 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp68 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp69 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp70 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp71 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp72 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp73 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp74 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp75 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp76 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp77 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp78 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp79 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp80 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp81 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp82 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp83 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp84 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp85 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp86 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp87 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp88 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp89 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp90 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp91 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp92 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp93 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp94 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp95 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp96 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp97 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp98 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp99 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp100 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp101 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp102 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp103 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp104 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn1 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn2 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn3 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn4 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn5 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn6 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn7 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn8 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn9 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn10 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn11 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn12 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn13 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn14 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn15 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn16 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn17 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn18 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn19 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn20 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn21 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn22 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn23 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn24 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn25 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn26 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn27 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn28 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn29 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn30 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn31 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn32 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn33 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn34 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn35 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn36 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn37 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn38 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn39 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn40 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn41 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn42 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn43 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn44 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn45 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn46 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn47 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn48 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn49 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn50 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn51 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn52 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn53 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn54 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn55 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn56 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn57 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn58 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn59 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn60 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn61 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn62 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn63 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn64 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn65 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn66 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn67 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn68 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn69 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn70 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn71 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn72 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn73 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn74 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn75 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn76 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn77 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn78 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn79 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn80 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn81 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn82 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn83 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn84 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn85 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn86 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn87 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn88 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn89 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn90 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn91 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn92 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn93 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn94 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn95 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn96 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn97 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn98 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn99 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn100 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn101 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn102 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn103 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn104 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cf1, one unit a side
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pseudo-resistors across Cf1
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

xota vdd vss sump sumn outp outn cmc ib_ota ota_fc
+ tail_w=320 tail_nf=40 pair_w=320 pair_l=2 pair_nf=32
+ sink_w=39 sink_l=20 sink_nf=6 sinkref_w=6.5 sinkref_i_w=26.5 pcasref_w=1.95
+ cmsink_w=4.9 cmsink_l=20 ncasref_w=0.42 ncasref_l=9.5
* No load capacitors on the outputs: a detector of 0.5 MOhm charges Cin1 through
* the summing nodes, so the stage must settle fast. 300 kOhm of degeneration slows
* the CMFB loop instead, whose sinks make a low pole at cmc.
xcmfb vdd vss outp outn vcm cmc ib_cm cmfb tail_w=10 load_w=4.9 load_l=20 rdeg_l=300

.ends stage1
