nislume rejection of ripple on the photodiode return and on avdd
.param code=2 iph=2u
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iph vpd inp dc {iph}

Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd 0 nislume_analog

.control
set num_threads=1
* the transient start of the ac bench
optran 0 0 0 20n 40u 0
op

* ripple on vpd, which reaches inp through the photodiode and inn through the dummy
alter @vpd[acmag]=1
ac dec 20 100k 50meg
let vpd_gain = vm(outp, outn) / vm(vpd)
meas ac vpd_gain_5m find vpd_gain at=5e6
meas ac vpd_gain_max max vpd_gain from=1e6 to=10e6
let vpd_ripple_mv_per_v = vpd_gain_5m * 1000
let vpd_ripple_max_mv_per_v = vpd_gain_max * 1000
echo "vpd_ripple_mv_per_v = $&vpd_ripple_mv_per_v"
echo "vpd_ripple_max_mv_per_v = $&vpd_ripple_max_mv_per_v"

* ripple on avdd
alter @vpd[acmag]=0
alter @vavdd[acmag]=1
ac dec 20 100k 50meg
let avdd_gain = vm(outp, outn) / vm(avdd)
meas ac avdd_gain_5m find avdd_gain at=5e6
let avdd_ripple_mv_per_v = avdd_gain_5m * 1000
echo "avdd_ripple_mv_per_v = $&avdd_ripple_mv_per_v"
.endc
.end
