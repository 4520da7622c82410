nislume differential output offset at the held codes of 5 uA of ambient
* With 5 uA of ambient the controller settles to code 8 or code 9 (residual 1.0 or 0.5 uA). Both
* are held in turn and the worse offset is reported.
.param code=8
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iambient vpd inp dc 5u
.option klu

Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd 0 nislume_analog

.control
set num_threads=1
save v(outp) v(outn) v(xanalog.vres) v(xanalog.vlo) v(xanalog.vhi)

* CODE 8
* With mismatch, gmin and source stepping fail even at tt, and after they fail the transient
* start of a .tran stops with "timestep too small". Both are skipped. The transient start runs
* 40 us because 10 us leaves the output about 0.6 mV short, and at 20 ns steps because some
* samples stop at 100 ns. reset restores the defaults, so optran is given again for each code.
optran 0 0 0 20n 40u 0
tran 10n 4u
let output = v(outp) - v(outn)
meas tran output8_v avg output from=2u to=4u
meas tran start8_v find output at=0
meas tran vres8_v avg v(xanalog.vres) from=2u to=4u
meas tran vlo8_v avg v(xanalog.vlo) from=2u to=4u
meas tran vhi8_v avg v(xanalog.vhi) from=2u to=4u
let vos8_mv = abs(output8_v) * 1000
let settle8_mv = abs(output8_v - start8_v) * 1000
let vres8_mv = vres8_v * 1000
let inside8 = (vres8_v gt vlo8_v) * (vres8_v lt vhi8_v)
echo "vos8_mv = $&vos8_mv"
echo "settle8_mv = $&settle8_mv"
echo "vres8_mv = $&vres8_mv"
echo "inside8 = $&inside8"

* A reset clears the plot, so the figures of code 8 are carried in variables. A measure whose
* window misses the run reads exactly 0 here, which sign-off refuses, so the run is void.
set vos8 = "$&vos8_mv"
set inside8 = "$&inside8"

* CODE 9
alterparam code=9
reset
optran 0 0 0 20n 40u 0
tran 10n 4u
let output = v(outp) - v(outn)
meas tran output9_v avg output from=2u to=4u
meas tran start9_v find output at=0
meas tran vres9_v avg v(xanalog.vres) from=2u to=4u
meas tran vlo9_v avg v(xanalog.vlo) from=2u to=4u
meas tran vhi9_v avg v(xanalog.vhi) from=2u to=4u
let vos9_mv = abs(output9_v) * 1000
let settle9_mv = abs(output9_v - start9_v) * 1000
let vres9_mv = vres9_v * 1000
let vlo_mv = vlo9_v * 1000
let vhi_mv = vhi9_v * 1000
let inside9 = (vres9_v gt vlo9_v) * (vres9_v lt vhi9_v)
echo "vos9_mv = $&vos9_mv"
echo "settle9_mv = $&settle9_mv"
echo "vres9_mv = $&vres9_mv"
echo "vlo_mv = $&vlo_mv"
echo "vhi_mv = $&vhi_mv"
echo "inside9 = $&inside9"

* WORSE OF THE TWO
let vos8_mv = $vos8
let inside8 = $inside8
let vos_mv = (vos8_mv gt vos9_mv) * vos8_mv + (vos8_mv le vos9_mv) * vos9_mv
let codes_in_window = inside8 + inside9
echo "vos_mv = $&vos_mv"
echo "codes_in_window = $&codes_in_window"
.endc
.end
