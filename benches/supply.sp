nislume supply current without photocurrent
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/logic.inc

Xrx inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

* KLU, as in the function bench
.option klu

.control
set num_threads=1
save vavdd#branch v(outp) v(outn) v(code0) v(code1)
* the transient start of the function bench; the record holds no data, so steps of 20 ns at most
optran 0 0 0 20n 40u 0
tran 20n 30u
meas tran iavdd avg vavdd#branch from=20u to=30u
let idd_ua = -iavdd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
