window upper trip point referred to residual current

* SUPPLIES
* Ramped from zero, because the bias has no reliable operating point from a cold start.
Vavdd avdd 0 pwl(0 0 5u {vdd})
Vdvdd dvdd 0 pwl(0 0 5u {vddd})
Ehalf half 0 dvdd 0 0.5

* REFERENCE AND ENABLE
* An ideal 10 uA sink, so that the spread is that of the IP alone and not of the host's bias.
Iref ibias 0 10u
Cpad ibias 0 1p
Venable enable_source 0 {vddd}
Renable enable_source en 200

* RESIDUAL
* The sink current into a replica of the servo's Rs, as vres sees it in the receiver. A slow
* triangle crosses both thresholds each way, so the filter's lag cancels in the mean of the two
* crossings.
Ires 0 vres pwl(0 0.1u 40u 0.1u 440u 1.6u 840u 0.1u)
XRS vres 0 0 rppd w=0.5u l=392u b=0

* DEVICES UNDER TEST
Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias
Xwindow vres vlo vhi up dn vbp pd avdd dvdd 0 window

* LOADS
XLOADU upb up dvdd 0 sg13g2_inv_1
XLOADD dnb dn dvdd 0 sg13g2_inv_1
XLOADR readyb ready dvdd 0 sg13g2_inv_1
Cvbpc vbpc 0 0.5p
Cvocm vocm 0 50f

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(up) v(dn) v(half) v(vhi) v(vlo) v(vres)
tran 100n 840u 0 200n
let ires = (time lt 40u) * 0.1u + (time ge 40u) * (time lt 440u) * (0.1u + (time - 40u) * 1.5u / 400u) + (time ge 440u) * (1.6u - (time - 440u) * 1.5u / 400u)
meas tran t_up_rise when v(up)=v(half) rise=1 from=40u
meas tran t_up_fall when v(up)=v(half) fall=1 from=440u
meas tran t_dn_fall when v(dn)=v(half) fall=1 from=40u
meas tran t_dn_rise when v(dn)=v(half) rise=1 from=440u
meas tran i_up_rise find ires at=t_up_rise
meas tran i_up_fall find ires at=t_up_fall
meas tran i_dn_fall find ires at=t_dn_fall
meas tran i_dn_rise find ires at=t_dn_rise
meas tran vhi_end find v(vhi) at=440u
meas tran vlo_end find v(vlo) at=440u
let up_trip_ua = (i_up_rise + i_up_fall) / 2 * 1e6
let dn_trip_ua = (i_dn_fall + i_dn_rise) / 2 * 1e6
let up_lag_na = (i_up_rise - i_up_fall) / 2 * 1e9
let vhi_mv = vhi_end * 1e3
let vlo_mv = vlo_end * 1e3
echo "up_trip_ua = $&up_trip_ua"
echo "dn_trip_ua = $&dn_trip_ua"
echo "up_lag_na = $&up_lag_na"
echo "vhi_mv = $&vhi_mv"
echo "vlo_mv = $&vlo_mv"
.endc
.end
