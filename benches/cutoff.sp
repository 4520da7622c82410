nislume low cut-off after the offload settles
* The ambient steps from 0 to iph at 1 us and the controller acquires it. A 0.1 uA downward test
* step then gives about 2 mV at the output, and its decay time gives the cut-off. The measurement
* fails if the offload code moves from 3 us before the step to the end. Up to 2 uA the code settles
* by 30 us and the step comes at 60 us. At 5 uA the acquisition runs to about 95 us at slow_hot,
* so the step comes at 115 us.
.param iph=2u
.param step_time={iph > 3u ? 115u : 60u}
.csparam stop_time={(iph > 3u ? 115u : 60u) + 12u}
.option reltol=1e-4
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/logic.inc

Iambient vpd inp pwl(0 0 1u 0 1.1u {iph} {step_time} {iph} {step_time + 10n} {iph - 0.1u})
Vmarker marker 0 pwl(0 1 {step_time} 1 {step_time + 10n} 0)

Xrx inp inn outp outn ibias clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(outp) v(outn) v(marker) v(code0) v(code1) v(code2) v(code3)
tran 5n $&stop_time
let output = v(outp) - v(outn)
* code pins are rail to rail on dvdd, so 0.5 V is a safe threshold at every corner
let code = (v(code0) gt 0.5) + 2 * (v(code1) gt 0.5) + 4 * (v(code2) gt 0.5) + 8 * (v(code3) gt 0.5)
let before_step = stop_time - 13u
let before_end = stop_time - 0.5u
meas tran code_at_step find code at=$&before_step
meas tran code_at_end find code at=$&before_end
echo "code_at_step = $&code_at_step"
echo "code_at_end = $&code_at_end"
wrdata cutoff.dat output v(marker) code
.endc
.end
