nislume low cut-off after the offload settles
* The ambient steps from 0 to iph at 1 us and the controller acquires it. A 0.1 uA downward test
* step then gives about 2 mV at the output, and its decay time gives the cut-off. The measurement
* fails if the offload code moves from 3 us before the step to the end.
* The controller first decides at 14.5 us and steps at most once a 10 us dwell after that. At every
* corner it takes no step at 0.5 uA, its last step by 34.5 us at 2 uA (code 3) and by 94.5 us at
* 5 uA (code 9), and a higher code would leave the residual below the window. The test step comes
* at least two dwells after the last step or first decision, so a late step would show before it,
* with 1.5 us to spare below 5 uA for the mismatch runs. The 12 us after the step read a 0.1 MHz
* cut-off within 0.2%.
.param iph=2u
.param step_time={iph > 3u ? 115u : (iph > 1u ? 56u : 36u)}
.csparam stop_time={(iph > 3u ? 115u : (iph > 1u ? 56u : 36u)) + 12u}
* KLU, as in the function bench
.option reltol=1e-4 klu
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/logic.inc

Iambient vpd inp pwl(0 0 1u 0 1.1u {iph} {step_time} {iph} {step_time + 10n} {iph - 0.1u})
Vmarker marker 0 pwl(0 1 {step_time} 1 {step_time + 10n} 0)

Xrx inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(outp) v(outn) v(marker) v(code0) v(code1) v(code2) v(code3)
* the transient start of the function bench, for the same reason
optran 0 0 0 20n 40u 0
* Steps of 20 ns at most, a thirteenth of the decay's time constant at the highest cut-off. The
* record holds no data. Against 5 ns steps the cut-off read 0.35% higher at tt (2 uA) and slow_hot
* (5 uA) and 0.57% higher at fast_cold (5 uA). Side by side at slow_hot (5 uA) the run took 197 s
* against 286 s; in full CI runs, with every core busy, the gain was smaller.
tran 20n $&stop_time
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
