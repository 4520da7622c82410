nislume short en-low pulses against the ready gating of the power-down
* The receiver wakes from power-down at 1 us with code 2 held and a 0.7 uA residual, then en
* falls for a set width at 18 us. Each width must either take ready low and reset vctl, or
* leave both undisturbed. vctl moved by more than 20 mV while ready stayed high is counted.
.param code=2 width=10n
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/held_code.inc

* ENABLE
* The host's output through 200 Ohm with 0.5 ns edges, low until 1 us and for width at 18 us
Venable enable_source 0 pwl(0 0 1u 0 1.0005u {vddd} 18u {vddd} 18.0005u 0 {18.0005u+width} 0
+ {18.001u+width} {vddd})
Renable enable_source en 200

Iph vpd inp dc 1.7u

Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias
Xcore inp inn outp outn outp outn d1p d1n tail 0 tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd 0 tia_loads
Xcmfb outp outn vocm vcmfb vbp avdd 0 cmfb
Xservo outp outn vctl vctl inp inn vres clamp vbp pd avdd dvdd 0 servo
Xwindow vres vlo vhi up dn vbp pd avdd dvdd 0 window
Xoffload inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload
Xroutes inp inn outp outn d1p d1n tail vcmfb vres clamp up dn vbp vbpc vocm vlo vhi ready pd 0 routes

.control
set num_threads=1
save v(dvdd) v(ready) v(vctl) v(xbias.t)
let count = 0
let wake_ready_us = 0

* WIDTH SWEEP
foreach width 2n 5n 10n 15n 20n 30n 50n 200n 1u 3u
  alterparam width = $width
  reset
  tran 1n 24u
  meas tran supply find v(dvdd) at=17u
  let half = supply / 2

  * ready must have risen before the pulse, or the case means nothing
  meas tran ready_rise when v(ready)=$&half rise=1 from=1u to=17.5u
  let wake = (ready_rise - 1u) * 1e6
  let wake_ready_us = wake_ready_us + (wake - wake_ready_us) * (wake gt wake_ready_us)

  meas tran t_before find v(xbias.t) at=17.9u
  meas tran vctl_before avg v(vctl) from=17u to=18u
  meas tran ready_min min v(ready) from=18u to=24u
  meas tran t_min min v(xbias.t) from=18u to=24u
  meas tran vctl_max max v(vctl) from=18u to=24u
  meas tran vctl_min min v(vctl) from=18u to=24u
  let ready_low = ready_min lt half
  let t_discharged = t_min lt (0.1 * t_before)
  let rise = vctl_max - vctl_before
  let fall = vctl_before - vctl_min
  let moved = 1e3 * (rise * (rise ge fall) + fall * (fall gt rise))
  let count = count + (moved gt 20) * (1 - ready_low)
  echo "ready_low_$width = $&ready_low"
  echo "vctl_moved_mv_$width = $&moved"
  echo "t_discharged_$width = $&t_discharged"
end

echo "wake_ready_us = $&wake_ready_us"
echo "disturbed_without_ready = $&count"
.endc
.end
