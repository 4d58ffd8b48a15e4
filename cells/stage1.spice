* first AC stage, 40 dB capacitive gain around ota_fc
.subckt stage1 vdd vss inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota ib_cm outp outn

xchop vdd vss inp inn det_on short_in c1 c1b c2 c2b mp mn chopper_in

* reset driver
xprst rst_b rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrst rst_b rst1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cin1, 104 units of 100 fF a side, each its own instance for mismatch. The four
* units above 100 make up the loss to Cf1 wiring and finite loop gain (0.25 dB).
xcinp1 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp2 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp3 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp4 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp5 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp6 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp7 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp8 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp9 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp10 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp11 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp12 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp13 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp14 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp15 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp16 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp17 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp18 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp19 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp20 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp21 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp22 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp23 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp24 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp25 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp26 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp27 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp28 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp29 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp30 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp31 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp32 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp33 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp34 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp35 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp36 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp37 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp38 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp39 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp40 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp41 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp42 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp43 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp44 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp45 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp46 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp47 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp48 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp49 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp50 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp51 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp52 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp53 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp54 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp55 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp56 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp57 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp58 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp59 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp60 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp61 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp62 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp63 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp64 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp65 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp66 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp67 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp68 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp69 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp70 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp71 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp72 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp73 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp74 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp75 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp76 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp77 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp78 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp79 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp80 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp81 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp82 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp83 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp84 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp85 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp86 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp87 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp88 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp89 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp90 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp91 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp92 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp93 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp94 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp95 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp96 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp97 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp98 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp99 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp100 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp101 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp102 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp103 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinp104 mp sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn1 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn2 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn3 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn4 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn5 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn6 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn7 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn8 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn9 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn10 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn11 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn12 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn13 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn14 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn15 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn16 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn17 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn18 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn19 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn20 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn21 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn22 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn23 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn24 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn25 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn26 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn27 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn28 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn29 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn30 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn31 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn32 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn33 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn34 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn35 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn36 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn37 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn38 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn39 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn40 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn41 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn42 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn43 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn44 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn45 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn46 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn47 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn48 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn49 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn50 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn51 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn52 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn53 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn54 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn55 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn56 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn57 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn58 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn59 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn60 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn61 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn62 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn63 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn64 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn65 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn66 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn67 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn68 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn69 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn70 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn71 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn72 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn73 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn74 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn75 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn76 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn77 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn78 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn79 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn80 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn81 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn82 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn83 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn84 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn85 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn86 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn87 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn88 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn89 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn90 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn91 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn92 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn93 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn94 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn95 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn96 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn97 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn98 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn99 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn100 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn101 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn102 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn103 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn104 mn sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cf1, one unit a side
xcfp outn sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn outp sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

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
xcmfb vdd vss outp outn vcm cmc ib_cm cmfb

* estimated wire loads
cwfp sump outn 1f
cwfn sumn outp 1f
cwsp sump vss 30f
cwsn sumn vss 30f
cwmp mp vss 30f
cwmn mn vss 30f
cwop outp vss 10f
cwon outn vss 10f
.ends stage1
