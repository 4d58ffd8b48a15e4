phasegen: non-overlap of the chopper phases
* chop and sa from the logic through 1 kOhm with the bridges' 150 ps edges, sa
* closing at the edge at which chop falls, and each phase loaded by the
* chopper's gate load, estimated as 0.1 pF

vdd vdd 0 {vdd}
vchop chop_s 0 pulse(0 {vdd} 1u 150p 150p 25u 50u)
rchop chop_s chop 1k
vsa sa_s 0 pulse(0 {vdd} 11u 150p 150p 15u 50u)
rsa sa_s sa 1k
vlo lo 0 0
xphase vdd 0 chop sa lo lo lo c1 c1b c2 c2b sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb phasegen
cc1 c1 0 0.1p
cc1b c1b 0 0.1p
cc2 c2 0 0.1p
cc2b c2b 0 0.1p

.csparam vhalf = {vdd/2}

.control
set num_threads=1
save v(c1) v(c2) v(sa1)
tran 0.1n 80u 0 0.5n

* each gap from one phase falling to the other rising, at half the supply
meas tran c1_fall when v(c1)=$&vhalf fall=1
meas tran c2_rise when v(c2)=$&vhalf rise=1
meas tran c2_fall when v(c2)=$&vhalf fall=2
meas tran c1_rise when v(c1)=$&vhalf rise=2
* the chopper's first move after the sampling switch it follows has opened
meas tran sa_close when v(sa1)=$&vhalf fall=1
let window_lead_ns = (c1_fall - sa_close) * 1e9
echo "window_lead_ns = $&window_lead_ns"
let gap_12 = (c2_rise - c1_fall) * 1e9
let gap_21 = (c1_rise - c2_fall) * 1e9
let nonoverlap_ns = (gap_12 + gap_21 - abs(gap_12 - gap_21)) / 2
echo "gap_12_ns = $&gap_12"
echo "gap_21_ns = $&gap_21"
echo "nonoverlap_ns = $&nonoverlap_ns"
.endc
.end
