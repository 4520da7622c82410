model parameters of the window comparators and residual filter
* vres follows a slow triangle from 0 to 0.3 V and back. Each trip point is read on the
* filtered node, and the rising and falling readings are averaged, so the comparator delay
* drops out.
.include benches/model/bias.inc

* RESIDUAL
Vres vres 0 dc 0.14 ac 1 pwl(0 0 200u 0.3 400u 0)

* DEVICE UNDER TEST
Xdut vres vlo vhi up dn vbp pd avdd dvdd 0 window
Xload_up up_load up dvdd 0 sg13g2_buf_1
Xload_dn dn_load dn dvdd 0 sg13g2_buf_1
Vhalf half 0 {0.5 * vddd}

* KLU, as in the receiver deck
.option klu

.control
set num_threads=1
save v(xdut.filt) v(up) v(dn) v(half) i(vres)

* filter corner
op
ac dec 50 1k 100meg
let gain = abs(v(xdut.filt))
let corner = gain[0] / sqrt(2)
meas ac f_filter when gain = corner fall = 1
let tau_filter = 1 / (2 * pi * f_filter)
echo "tau_filter = $&tau_filter"

* filter loading on vres at 400 kHz, near the loop crossover
* The real part of a series RC admittance is (w tau)^2 / (1 + (w tau)^2) / R.
ac lin 1 400k 400k
let admittance = -i(vres)
let wt = 2 * pi * 400e3 * ac1.tau_filter
let r_filter = wt * wt / (1 + wt * wt) / real(admittance)
echo "r_filter = $&r_filter"

* trip points
tran 50n 400u 0 50n
let filt = v(xdut.filt)
meas tran t_up_rise when v(up) = v(half) rise = 1
meas tran t_up_fall when v(up) = v(half) fall = 1
meas tran t_dn_fall when v(dn) = v(half) fall = 1
meas tran t_dn_rise when v(dn) = v(half) rise = 1
meas tran high_rise find filt at = t_up_rise
meas tran high_fall find filt at = t_up_fall
meas tran low_fall find filt at = t_dn_fall
meas tran low_rise find filt at = t_dn_rise
let v_high = 0.5 * (high_rise + high_fall)
let v_low = 0.5 * (low_fall + low_rise)
echo "v_high = $&v_high"
echo "v_low = $&v_low"
.endc
.end
