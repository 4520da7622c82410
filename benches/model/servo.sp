model parameters of the servo: error transconductance, integrator, sink and clamp
* The error pair sees the output common mode from the TIA run, the sink drain sits at the same
* voltage, as on a virtual ground, and vctl is driven with the sink gate joined to it.
.param v_common=0.7 v_control=0.9
.include benches/model/bias.inc

* ERROR INPUTS AND VIRTUAL GROUND
* Each output moves by half the swept difference about the common mode.
Vcommon common 0 {v_common}
Vdiff diff 0 0
Eplus outp common diff 0 0.5
Eminus common outn diff 0 0.5
Vinp inp 0 {v_common}
Vinn inn 0 {v_common}

* INTEGRATOR NODE
Vctl vctl 0 dc {v_control} ac 1

* DEVICE UNDER TEST
Xdut outp outn vctl vctl inp inn vres clamp vbp pd avdd dvdd 0 servo
Xload_clamp clamp_load clamp dvdd 0 sg13g2_buf_1

* KLU, as in the receiver deck
.option klu

.control
set num_threads=1
save v(vctl) v(vres) v(clamp) i(vinp) i(vctl)

* sink and clamp against vctl
dc vctl 0.2 1.6 2m
let sink = -i(vinp)
let into_vctl = i(vctl)
wrdata servo_sink.dat sink v(vres) v(clamp) into_vctl
let centre = 0.7u
meas dc v_centre find v(vctl) when sink = centre
echo "v_centre = $&v_centre"

* error amplifier at the window centre
alter vctl dc = v_centre
dc vdiff -1 1 2m
let into_vctl = i(vctl)
wrdata servo_error.dat into_vctl

* capacitance on vctl at the window centre
ac lin 1 400k 400k
let admittance = -i(vctl)
let c_vctl = imag(admittance) / (2 * pi * 400e3)
echo "c_vctl = $&c_vctl"
.endc
.end
