nislume start-up from an avdd ramp, then a power-down and a wake-up
* avdd and vpd ramp from 0 in 5 us with 0.2 uA of ambient, and the code must stay 0 until the
* ambient and the 4-PPM data start at 30 us. The controller acquires them, en is low from 80 to
* 110 us, and the data are judged from 20 us after the wake. Ambient, data and en come from
* scripts/startup.tcl, which also takes the figures.
.include cells/nislume.spice
.include benches/include/frontend.inc
.include benches/include/logic.inc
.include build/stim/startup.inc

* KLU, because the default solver's pivot order from the all-zero start made the slow_cold run
* take 710 s against 309 s. The supplies start at zero, so no transient start is needed.
.option klu

Vavdd avdd_source 0 pwl(0 0 1u 0 6u {vdd})
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 1n
Vdvdd dvdd_source 0 {vddd}
Rdvdd dvdd_source dvdd 0.5
Cdvdd dvdd 0 1n
Vpd vpd_source 0 pwl(0 0 1u 0 6u {vdd})
Rpd vpd_source vpd 100
Cpd vpd 0 100p

Xrx inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(avdd) vavdd#branch vdvdd#branch v(outp) v(outn) v(xrx.ready) v(code0) v(code1) v(code2) v(code3)
tran 5n 150u
linearize
let current = -vavdd#branch
let digital = -vdvdd#branch
let common = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)
wrdata startup.dat v(avdd) current digital common differential v(xrx.ready) v(code0) v(code1) v(code2) v(code3)
.endc
.end
