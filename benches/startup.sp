nislume start-up from an avdd ramp
* avdd and vpd ramp from 0 in 5 us with 0.2 uA of ambient. The code must stay 0 until the
* ambient steps to 2 uA at 60 us, and must then leave 0.
.include cells/nislume.spice
.include benches/include/frontend.inc
.include benches/include/logic.inc

Vavdd avdd_source 0 pwl(0 0 1u 0 6u {vdd})
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 1n
Vdvdd dvdd_source 0 {vddd}
Rdvdd dvdd_source dvdd 0.5
Cdvdd dvdd 0 1n
Vpd vpd_source 0 pwl(0 0 1u 0 6u {vdd})
Rpd vpd_source vpd 100
Cpd vpd 0 100p

Iambient vpd inp pwl(0 0.2u 60u 0.2u 60.1u 2u)

Xrx inp inn outp outn ibias clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(avdd) vavdd#branch v(outp) v(outn) v(xrx.ready) v(code0) v(code1) v(code2) v(code3)
tran 5n 95u
linearize
let current = -vavdd#branch
let common = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)
wrdata startup.dat v(avdd) current common differential v(xrx.ready) v(code0) v(code1) v(code2) v(code3)
.endc
.end
