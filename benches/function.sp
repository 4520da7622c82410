nislume 4-PPM reception over ambient steps
* Data and ambient come from scripts/function.tcl, which also makes the decisions.
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/logic.inc
.include build/stim/function.inc

Xrx inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

* KLU, because the couplings of the drawn leaves fill the default solver's factors. With every
* finger extracted, the slow_cold run took 970 s on it against 600 s on KLU.
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(xrx.xanalog.xwindow.filt)
* Gmin and source stepping are skipped and the transient start runs 40 us at 20 ns steps, as in the
* ac and offset benches. At slow_cold the first Newton iteration met a singular matrix, and the
* sparse solver kept the pivot order it chose there through the whole record, with five times the
* fill-in of the other corners. That run took 800 s against about 450 s.
optran 0 0 0 20n 40u 0
tran 5n 200u

* residual filter in the first steady span, where 0.5 uA of ambient and the data's mean leave
* 1 uA in the sink at code 0: its peak above the mean, in nA of residual
meas tran filt_peak max v(xrx.xanalog.xwindow.filt) from=10u to=25u
meas tran filt_mean avg v(xrx.xanalog.xwindow.filt) from=10u to=25u
let first_span_ripple_na = (filt_peak / filt_mean - 1) * 1000
echo "first_span_ripple_na = $&first_span_ripple_na"

linearize
let output = v(outp) - v(outn)
wrdata function.dat output v(code0) v(code1) v(code2) v(code3)
.endc
.end
