nislume start-up from an avdd ramp with en held low
* avdd and vpd ramp from 0 in 5 us with 0.2 uA of ambient while en is low. The receiver must
* stay powered down with ready low until en rises at 25 us, and ready must then follow.
.include cells/nislume.spice
.include benches/include/frontend.inc
.include benches/include/logic.inc

* KLU, as in the start-up bench
.option klu

* SUPPLIES
Vavdd avdd_source 0 pwl(0 0 1u 0 6u {vdd})
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 1n
Vdvdd dvdd_source 0 {vddd}
Rdvdd dvdd_source dvdd 0.5
Cdvdd dvdd 0 1n
Vpd vpd_source 0 pwl(0 0 1u 0 6u {vdd})
Rpd vpd_source vpd 100
Cpd vpd 0 100p

* ENABLE
* The host's output through 200 Ohm, rising with a 1 ns edge
Venable enable_source 0 pwl(0 0 25u 0 25.001u {vddd})
Renable enable_source en 200

Iambient vpd inp dc 0.2u

Xrx inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(dvdd) v(en) v(xrx.ready) vavdd#branch vdvdd#branch
tran 5n 38u

* CURRENTS WHILE DISABLED
meas tran iavdd avg vavdd#branch from=15u to=25u
meas tran idvdd avg vdvdd#branch from=15u to=25u
let disabled_avdd_ua = -iavdd * 1e6
let disabled_dvdd_ua = -idvdd * 1e6

* READY
meas tran supply find v(dvdd) at=20u
let half = supply / 2
meas tran ready_peak max v(xrx.ready) from=0 to=25u
let ready_while_disabled = ready_peak gt half
meas tran enable_up when v(en)=$&half rise=1
meas tran ready_up when v(xrx.ready)=$&half rise=last
let ready_after_enable_us = (ready_up - enable_up) * 1e6

echo "disabled_avdd_ua = $&disabled_avdd_ua"
echo "disabled_dvdd_ua = $&disabled_dvdd_ua"
echo "ready_while_disabled = $&ready_while_disabled"
echo "ready_after_enable_us = $&ready_after_enable_us"
.endc
.end
