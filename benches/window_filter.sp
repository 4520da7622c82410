window residual filter, time constant of a step inside the window

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
Ibp vbp 0 10u

* POWER-DOWN
Vrelease release 0 0
Rrelease release pd 1k

* THRESHOLDS
Vlo vlo_src 0 60m
Vhi vhi_src 0 220m
Rlo vlo_src vlo 200k
Rhi vhi_src vhi 200k

* RESIDUAL
* The sink current steps from 0.5 to 0.8 uA into the servo's 200k rppd, so vres moves from
* about 100 to 160 mV and neither comparator flips.
Ires 0 vres pwl(0 0.5u 2u 0.5u 2.01u 0.8u)
XRS vres 0 0 rppd w=0.5u l=392u b=0

* DEVICE UNDER TEST
Xdut vres vlo vhi up dn vbp pd avdd dvdd 0 window
XLOADU upb up dvdd 0 sg13g2_inv_1
XLOADD dnb dn dvdd 0 sg13g2_inv_1

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(xdut.filt) v(up) v(dn)
tran 5n 30u 0 20n
let filt = v(xdut.filt)
meas tran v_before find filt at=1.99u
meas tran v_after find filt at=30u
let v_tau = v_before + (1 - exp(-1)) * (v_after - v_before)
let v_settle = v_before + 0.98 * (v_after - v_before)
meas tran t_tau when filt=$&v_tau rise=1 from=2u
meas tran t_settle when filt=$&v_settle rise=1 from=2u
meas tran up_max max v(up) from=2u to=30u
meas tran dn_max max v(dn) from=2u to=30u
let tau_us = (t_tau - 2.005u) * 1e6
let settle_2pct_us = (t_settle - 2.005u) * 1e6
let step_mv = (v_after - v_before) * 1e3

echo "tau_us = $&tau_us"
echo "settle_2pct_us = $&settle_2pct_us"
echo "step_mv = $&step_mv"
echo "up_max_v = $&up_max"
echo "dn_max_v = $&dn_max"
.endc
.end
