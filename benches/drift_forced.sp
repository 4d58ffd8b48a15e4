drift bench: trim code forced at @temp@ C, offset after settling
.include @header@
.include @netlist@
.include @cells@
.temp @temp@

.param vinn = 0
.param vgate = 0.9
.param ten = 2u
.param tc = 3.125u
.param tphase = 5u
.param trelease = {tphase + 16*tc}
.param tdone = {trelease + 32*tc}
.param tread = {tdone + 200u}
.param tstop = {tread + 100u}

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* detector with no response
vinn inn_s 0 {vinn}
rinn inn_s inn 20
xdet inp vg inn vss_b sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vvss_b vss_b 0 0
vgate vg_s 0 {vgate + vinn}
rgate vg_s vg 10k

* enable pin; clk and g60 reach only the logic, which is not here
ven en_s 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren en_s en 1k
cen en 0 0.2p
rclk clk 0 1k
rg60 g60 vdd 1k

* Bench sources stand for the logic's outputs, with the bridges' 150 ps edges.
* The phases are the logic's (chop on counts 0 to 7, sa on 2 to 6, sb on 10 to
* 14, bank toggling at 15, track high until two periods after the release). The
* sequence is cut to one period of reset and two with the input shorted, because
* the search itself is not repeated here. The offset is read from the fifth
* period after done, once the windows' averaging has settled. Every temperature
* runs this same deck, so the offsets differ by temperature alone.
vchop chop 0 pulse(0 {vdd} {tphase} 150p 150p {8*tc - 150p} {16*tc})
vsa sa 0 pulse(0 {vdd} {tphase + 2*tc} 150p 150p {5*tc - 150p} {16*tc})
vsb sb 0 pulse(0 {vdd} {tphase + 10*tc} 150p 150p {5*tc - 150p} {16*tc})
vbank bank 0 pulse(0 {vdd} {tphase + 15*tc} 150p 150p {16*tc - 150p} {32*tc})
vstrobe strobe 0 0
vrst1 rst1 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 150p} 0)
vrst2 rst2 0 pwl(0 {vdd} {trelease + 2*tc} {vdd} {trelease + 2*tc + 150p} 0)
vshort short_in 0 pwl(0 {vdd} {tdone} {vdd} {tdone + 150p} 0)
vdet det_on 0 pwl(0 0 {tdone} 0 {tdone + 150p} {vdd})
vdone done 0 pwl(0 0 {tdone} 0 {tdone + 150p} {vdd})
vtrack track 0 pwl(0 {vdd} {tdone} {vdd} {tdone + 150p} 0)
vtrim_end trim_end 0 0
vg20 g20 0 {vdd}
vhalf half 0 0
vt6 t6 0 @t6@
vt5 t5 0 @t5@
vt4 t4 0 @t4@
vt3 t3 0 @t3@
vt2 t2 0 @t2@
vt1 t1 0 @t1@
vt0 t0 0 @t0@

xtop vdd 0 inp inn clk en g60 out ref done trim_end @forced_ports@ habchop_forced
cload out 0 10p

.csparam tread = {tread}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(out) v(ref)
tran 50n $&tstop 0 250n
let dout = v(out) - v(ref)
meas tran v_zero avg dout from=$&tread to=$&tstop
echo "figure out_offset_v $&v_zero"
echo "figure done 1"
.endc
.end
