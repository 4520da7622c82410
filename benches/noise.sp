nislume input-referred noise current at 5 MHz
* ten steps (5 uA) offloaded and 0.5 uA in the sink; the photocurrent source is noiseless, so
* photodiode shot noise is left out
.param code=10
.option sparse
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iph vpd inp dc 5.5u ac 1

Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd 0 nislume_analog


.control
set num_threads=1
op
let residual_mv = v(xanalog.vres) * 1000
echo "vres_mv = $&residual_mv"
noise v(outp, outn) Iph lin 1 5meg 5meg
setplot noise1
let in_pa = inoise_spectrum * 1e12
let out_nv = onoise_spectrum * 1e9
echo "in_pa = $&in_pa"
echo "out_nv = $&out_nv"

* spectrum for the datasheet
noise v(outp, outn) Iph dec 10 100k 100meg
setplot noise2
let in_spectrum = inoise_spectrum * 1e12
wrdata noise_in.dat in_spectrum
.endc
.end
