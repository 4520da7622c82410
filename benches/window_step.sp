window trip points and delays

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vwindow avdd_window 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
Ibp vbp 0 10u
Ehalf half 0 dvdd 0 0.5

* POWER-DOWN
* released, as the bias block drives it while the receiver runs
Vrelease release 0 0
Rrelease release pd 1k

* THRESHOLDS
Vlo vlo_src 0 60m
Vhi vhi_src 0 220m
Rlo vlo_src vlo 200k
Rhi vhi_src vhi 200k

* RESIDUAL
* The sink current into a 200k rppd, as in the servo. A slow triangle finds the trip points and
* a step finds the delays.
Ires 0 vres pwl(0 0 200u 1.5u 400u 0 420u 0 420.01u 1.5u 460u 1.5u 460.01u 0)
XRS vres 0 0 rppd w=0.5u l=392u b=0

* DEVICE UNDER TEST
Xdut vres vlo vhi up dn vbp pd avdd_window dvdd 0 window
XLOADU upb up dvdd 0 sg13g2_inv_1
XLOADD dnb dn dvdd 0 sg13g2_inv_1

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(xdut.filt) v(up) v(dn) v(half) v(vlo) v(vhi) i(vwindow)
tran 20n 500u 0 50n
let filt = v(xdut.filt)
meas tran t_up_rise when v(up)=v(half) rise=1
meas tran t_up_fall when v(up)=v(half) fall=1
meas tran t_dn_fall when v(dn)=v(half) fall=1
meas tran t_dn_rise when v(dn)=v(half) rise=1 from=210u
meas tran hi_rise find filt at=t_up_rise
meas tran hi_fall find filt at=t_up_fall
meas tran lo_fall find filt at=t_dn_fall
meas tran lo_rise find filt at=t_dn_rise
meas tran idd avg i(vwindow) from=100u to=300u
let up_trip_rise_mv = (hi_rise - 0.22)*1e3
let up_trip_fall_mv = (hi_fall - 0.22)*1e3
let dn_trip_fall_mv = (lo_fall - 0.06)*1e3
let dn_trip_rise_mv = (lo_rise - 0.06)*1e3
let idd_ua = -idd*1e6

* step delays, from the filtered residual crossing its threshold to the output
meas tran x_hi_up when filt=0.22 rise=2
meas tran y_hi_up when v(up)=v(half) rise=2
meas tran x_lo_up when filt=0.06 rise=2
meas tran y_lo_up when v(dn)=v(half) fall=2
meas tran x_hi_dn when filt=0.22 fall=2
meas tran y_hi_dn when v(up)=v(half) fall=2
meas tran x_lo_dn when filt=0.06 fall=2
meas tran y_lo_dn when v(dn)=v(half) rise=2
let up_rise_delay_ns = (y_hi_up - x_hi_up)*1e9
let dn_fall_delay_ns = (y_lo_up - x_lo_up)*1e9
let up_fall_delay_ns = (y_hi_dn - x_hi_dn)*1e9
let dn_rise_delay_ns = (y_lo_dn - x_lo_dn)*1e9
let up_step_us = (y_hi_up - 420.01u)*1e6
let dn_step_us = (y_lo_dn - 460.01u)*1e6
meas tran up_high min v(up) from=440u to=455u
meas tran dn_high min v(dn) from=485u to=500u

echo "up_trip_rise_mv = $&up_trip_rise_mv"
echo "up_trip_fall_mv = $&up_trip_fall_mv"
echo "dn_trip_fall_mv = $&dn_trip_fall_mv"
echo "dn_trip_rise_mv = $&dn_trip_rise_mv"
echo "up_rise_delay_ns = $&up_rise_delay_ns"
echo "up_fall_delay_ns = $&up_fall_delay_ns"
echo "dn_rise_delay_ns = $&dn_rise_delay_ns"
echo "dn_fall_delay_ns = $&dn_fall_delay_ns"
echo "up_step_us = $&up_step_us"
echo "dn_step_us = $&dn_step_us"
echo "up_high_v = $&up_high"
echo "dn_high_v = $&dn_high"
echo "idd_ua = $&idd_ua"
.endc
.end
