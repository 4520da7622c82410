nislume low cut-off at 2 uA for the model comparison
* As the cutoff bench, with the test step at 60 us. The code settles at 2 by about 25 us at
* every corner, so three dwell decisions fall between it and the step.
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/logic.inc

Iambient vpd inp pwl(0 0 1u 0 1.1u 2u 60u 2u 60.01u 1.9u)
Vmarker marker 0 pwl(0 1 60u 1 60.01u 0)

Xrx inp inn outp outn ibias clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(outp) v(outn) v(marker) v(code0) v(code1) v(code2) v(code3)
tran 5n 72u
let output = v(outp) - v(outn)
let code = (v(code0) gt 0.5) + 2 * (v(code1) gt 0.5) + 4 * (v(code2) gt 0.5) + 8 * (v(code3) gt 0.5)
wrdata receiver.dat output v(marker) code
.endc
.end
