buffer_loop: Miller buffer in hold around one demodulator bank, 10 pF, loop gain by Tian's method

vdd vdd 0 {vdd}

* references
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en bg_ok vdd vdd vdd vdd ib_buf vdd bias_ok bias
xbandgap vdd 0 en itrim bg_ok bandgap
xvref vdd 0 vcm vmid vref

* logic held with bank 0 in hold, through 1 kOhm
vlow low_src 0 0
rchop low_src chop 1k
rsa low_src sa 1k
rsb low_src sb 1k
rbank low_src bank 1k
rtrack low_src track 1k
xphase vdd 0 chop sa sb bank track c1 c1b c2 c2b sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb phasegen

* demodulator with its inputs at the stage-2 common mode
xdemod vdd 0 vcm vcm xc out sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb sh_demod

* buffer with the DAC at mid code
xbuf vdd 0 vmid xb out ib_buf tl tr buf_miller
xdac vdd 0 vdd 0 0 0 0 0 0 0 itrim tl tr trim_dac
cload out 0 10p

* The held charge sets xc in the real circuit. The inductor only gives the
* operating point a DC path and is open over the band of interest.
ldc out xc 1g

* Tian probe between the bank (xc) and the buffer input (xb)
vprobe xc xb dc 0 ac 1
iprobe 0 xc dc 0 ac 0

.control
set num_threads=1
save xc vprobe#branch
ac dec 40 1k 100meg
let v1 = v(xc)
let i1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 100meg
let v2 = v(xc)
let i2 = i(vprobe)
let loop = -1/(1-1/(2*(ac1.i1*v2-ac1.v1*i2)+ac1.v1+i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
