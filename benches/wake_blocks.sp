nislume analog core waking from power-down with the offload code held
.param code=3
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/held_code.inc

* ENABLE
* The host's output through 200 Ohm with 0.5 ns edges, low from 5 to 35 us
Venable enable_source 0 pwl(0 {vddd} 5u {vddd} 5.0005u 0 35u 0 35.0005u {vddd})
Renable enable_source en 200

* AMBIENT
* 2.2 uA against the 1.5 uA of code 3 leaves 0.7 uA of residual, inside the 0.3 to 1.3 uA
* window. With 1.75 uA and no data the residual sits below the lower trip point.
Iambient vpd inp dc 2.2u

Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd 0 nislume_analog

.option klu

.control
set num_threads=1
save v(dvdd) v(en) v(ready) v(outp) v(outn) v(xanalog.vbp) v(xanalog.vbpc) v(xanalog.xoffload.g)
save v(xanalog.pd) v(xanalog.xwindow.filt) v(xanalog.vlo) v(xanalog.vhi)

* Gmin and source stepping are skipped and the transient start runs 40 us at 20 ns steps, as in
* the function and offset benches.
optran 0 0 0 20n 40u 0
tran 10n 75u 0 20n

* WAKE EDGE
meas tran supply find v(dvdd) at=34u
let half = supply / 2
meas tran wake when v(en)=$&half rise=1 from=30u

* POWER-DOWN REACHED
meas tran pd_high min v(xanalog.pd) from=30u to=35u
meas tran gate_low max v(xanalog.xoffload.g) from=30u to=35u
let powered_down = (pd_high gt 1.5) * (gate_low lt 0.1)

* FINAL VALUES
let last = length(time) - 1
let common = (v(outp) + v(outn)) / 2
let vbp_final = v(xanalog.vbp)[last]
let vbpc_final = v(xanalog.vbpc)[last]
let common_final = common[last]
let gate_final = v(xanalog.xoffload.g)[last]

* ERRORS FROM THE FINAL VALUES
let vbp_error = abs(v(xanalog.vbp) - vbp_final)
let vbpc_error = abs(v(xanalog.vbpc) - vbpc_final)
let common_error = abs(common - common_final)
let gate_error = abs(v(xanalog.xoffload.g) - gate_final) / gate_final

* SETTLING
* Each band is left for the last time after the wake edge. A signal that never leaves its band
* has no crossing, and the measure fails the run.
meas tran vbp_settled when vbp_error=2m cross=last from=$&wake
meas tran vbpc_settled when vbpc_error=2m cross=last from=$&wake
meas tran common_settled when common_error=10m cross=last from=$&wake
meas tran gate_settled when gate_error=5m cross=last from=$&wake
meas tran ready_rise when v(ready)=$&half rise=1 from=$&wake

let vbp_us = (vbp_settled - wake) * 1e6
let vbpc_us = (vbpc_settled - wake) * 1e6
let vocm_out_us = (common_settled - wake) * 1e6
let ready_us = (ready_rise - wake) * 1e6
let gate_line_us = (gate_settled - wake) * 1e6

* RESIDUAL IN THE WINDOW
let filtered = v(xanalog.xwindow.filt)[last]
let residual_in_window = (filtered gt v(xanalog.vlo)[last]) * (filtered lt v(xanalog.vhi)[last])
let vocm_out_v = common_final
let gate_line_v = gate_final

echo "vbp_us = $&vbp_us"
echo "vbpc_us = $&vbpc_us"
echo "vocm_out_us = $&vocm_out_us"
echo "ready_us = $&ready_us"
echo "gate_line_us = $&gate_line_us"
echo "powered_down = $&powered_down"
echo "residual_in_window = $&residual_in_window"
echo "vocm_out_v = $&vocm_out_v"
echo "gate_line_v = $&gate_line_v"
.endc
.end
