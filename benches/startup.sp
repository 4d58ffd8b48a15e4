start-up of bias, bandgap and vref on 10 us and 1 ms supply ramps
vdd vdd 0 {vdd}

* ramps start at 5 us, fast ends at 15 us, slow at 1005 us
vfast rampf 0 pwl(0 0 5u 0 15u {vdd})
vslow ramps 0 pwl(0 0 5u 0 1005u {vdd})
rfast rampf vddf 10
rslow ramps vdds 10

.subckt supplies vdd ib_meter itrim_meter bias_ok bg_ok
xbias vdd 0 vdd bg_ok ib1 ib2 ib3 ib4 ib5 ib6 bias_ok bias
xbandgap vdd 0 vdd itrim bg_ok bandgap
xvref vdd 0 vcm vmid vref

* consumer diodes
vib ib_meter ib1m 0
xl1 ib1 ib1 ib1m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim DAC reference diode
vit itrim_meter itm 0
xlt itrim itrim itm vdd sky130_fd_pr__pfet_01v8 w=260 l=20 nf=65 ad=37.7 as=37.7 pd=278 ps=278 $ the DAC's 65 diode units

* bias_ok and bg_ok wires
cwok bias_ok 0 5f $ wire load
cwbg bg_ok 0 5f $ wire load
.ends supplies

* each copy meters its currents from its own ramp
xfast vddf vddf vddf okf bgf supplies
xslow vdds vdds vdds oks bgs supplies

.control
set num_threads=1
save v.xfast.vib#branch v.xslow.vib#branch v.xfast.vit#branch v.xslow.vit#branch oks vdds
tran 0.1u 1305u 0 0.5u

* settling after each ramp end, to 5% of the value at the end of the run;
* a current that never comes up counts as not settled over the whole window.
* The meters alternate fast and slow ramp: bias current, then bandgap current.
let tend = 1305u
let settle = vector(4)
let index = 0
foreach meter v.xfast.vib#branch v.xslow.vib#branch v.xfast.vit#branch v.xslow.vit#branch
  let current = $meter
  let ramp_end = 15u + 990u*(index - 2*floor(index/2))
  let fin = current[length(current)-1]
  let late = vecmax((abs(current - fin) gt 0.05*fin) * time)
  let settle[index] = (late - ramp_end)*((late - ramp_end) gt 0)
  if fin lt 0.5u
    let settle[index] = tend - ramp_end
  end
  let index = index + 1
end
let settle_us = abs(1e6*vecmax(settle[0,1]))
let bg_settle_us = abs(1e6*vecmax(settle[2,3]))

* supply at which bias_ok rises on the slow ramp
meas tran t_ok when v(oks)=0.9 rise=1
meas tran ok_vdd_v find v(vdds) at=t_ok

echo "settle_us = $&settle_us"
echo "bg_settle_us = $&bg_settle_us"
echo "ok_vdd_v = $&ok_vdd_v"
.endc
.end
