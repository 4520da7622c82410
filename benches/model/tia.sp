model parameters of the transimpedance stage
* The servo sink is held off and the offload code is 0, so their drains load the inputs and
* no DC flows in Rf2. The transimpedance is taken from the differential output.
.include cells/tia.spice
.include benches/model/bias.inc

* PHOTODIODE AND DUMMY
Vpd vpd 0 {vdd}
Cdiode inp vpd 5p
Cdummy inn vpd 5p
Iph vpd inp dc 0 ac 1

* RECEIVER WITHOUT ITS LOOPS
Xtia inp inn outp outn outp outn vcmfb vbp vbpc pd avdd 0 tia
Xcmfb outp outn vocm vcmfb vbp avdd 0 cmfb
Xservo outp outn vctl 0 inp inn vres clamp vbp pd avdd dvdd 0 servo
Xoffload inp inn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbp pd avdd 0 offload
Xload_clamp clamp_load clamp dvdd 0 sg13g2_buf_1

* NEXT STAGE
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* KLU, as in the receiver deck
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(inp)
* Gmin and source stepping are skipped and the transient start runs 40 us at 20 ns steps. With
* the drawn loads and cmfb the default start stops with "timestep too small" at slow_hot.
optran 0 0 0 20n 40u 0
op
let common = 0.5 * (v(outp) + v(outn))
echo "v_common = $&common"
ac dec 50 1k 1g
let zt = v(outp) - v(outn)
let magnitude = abs(zt)
let phase = cph(zt)
let rt = magnitude[0]
let phase_low = phase[0]
let r_in = abs(v(inp))
let r_input = r_in[0]
echo "rt = $&rt"
echo "phase_low = $&phase_low"
echo "r_input = $&r_input"
let quarter = phase_low - pi / 2
meas ac f_pole when phase = quarter
meas ac z_pole find magnitude at = f_pole
let q_pole = z_pole / rt
echo "f_pole = $&f_pole"
echo "q_pole = $&q_pole"
.endc
.end
