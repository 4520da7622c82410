nislume low cut-off at 2 uA for the model comparison
* As the cutoff bench at 2 uA, with the test step at 56 us. The code settles at 2 by 24.5 us, or
* at 3 by 34.5 us at slow_cold, so it holds for two dwells before the step.
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/logic.inc

Iambient vpd inp pwl(0 0 1u 0 1.1u 2u 56u 2u 56.01u 1.9u)
Vmarker marker 0 pwl(0 1 56u 1 56.01u 0)

Xrx inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(marker) v(code0) v(code1) v(code2) v(code3)
* the transient start of the cutoff bench
optran 0 0 0 20n 40u 0
* steps of 20 ns at most, as in the cutoff bench
tran 20n 68u
let output = v(outp) - v(outn)
let code = (v(code0) gt 0.5) + 2 * (v(code1) gt 0.5) + 4 * (v(code2) gt 0.5) + 8 * (v(code3) gt 0.5)
wrdata receiver.dat output v(marker) code
.endc
.end
