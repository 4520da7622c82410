nislume low cut-off at 2 uA for the model comparison
* Transistors at 2 uA with the offload code held at 2, the code that the controller settles to at
* 2 uA at every corner (cutoff bench). The transient start leaves the loops settled, so the
* record needs no acquisition: the 0.1 uA test step of the cutoff bench comes at 4 us, and its
* decay is read over the 12 us after it, as there.
.param code=2
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iambient vpd inp pwl(0 2u 4u 2u 4.01u 1.9u)
Vmarker marker 0 pwl(0 1 4u 1 4.01u 0)

Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd 0 nislume_analog
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(marker) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
+ v(t12) v(t13) v(t14) v(t15)
* the transient start of the cutoff bench
optran 0 0 0 20n 40u 0
* steps of 20 ns at most, as in the cutoff bench
tran 20n 16u
let output = v(outp) - v(outn)
* the held code read back from the thermometer lines, rail to rail on dvdd
let code = (v(t1) gt 0.5) + (v(t2) gt 0.5) + (v(t3) gt 0.5) + (v(t4) gt 0.5) + (v(t5) gt 0.5)
let code = code + (v(t6) gt 0.5) + (v(t7) gt 0.5) + (v(t8) gt 0.5) + (v(t9) gt 0.5) + (v(t10) gt 0.5)
let code = code + (v(t11) gt 0.5) + (v(t12) gt 0.5) + (v(t13) gt 0.5) + (v(t14) gt 0.5) + (v(t15) gt 0.5)
wrdata receiver.dat output v(marker) code
.endc
.end
