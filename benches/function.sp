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
save v(outp) v(outn) v(code0) v(code1) v(code2) v(code3)
* Gmin and source stepping are skipped and the transient start runs 40 us at 20 ns steps, as in the
* ac and offset benches. At slow_cold the first Newton iteration met a singular matrix, and the
* sparse solver kept the pivot order it chose there through the whole record, with five times the
* fill-in of the other corners. That run took 800 s against about 450 s.
optran 0 0 0 20n 40u 0
tran 5n 200u
linearize
let output = v(outp) - v(outn)
wrdata function.dat output v(code0) v(code1) v(code2) v(code3)
.endc
.end
