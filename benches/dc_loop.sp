nislume rejection loop, broken between the integrator and the sink gate
* Code 2 (1 uA offloaded) is held, and the photocurrent puts the residual at ilo (0.3 uA) and
* then at ihi (1.3 uA).
.param code=2
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iph vpd inp dc 1.3u

Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias
Xcore inp inn outp outn outp outn d1p d1n tail 0 tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd 0 tia_loads
Xcmfb outp outn vocm vcmfb vbp avdd 0 cmfb
Xservo outp outn vctl vsink inp inn vres clamp vbp pd avdd dvdd 0 servo
Xwindow vres vlo vhi up dn vbp pd avdd dvdd 0 window
Xoffload inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload
Xroutes inp inn outp outn d1p d1n tail vcmfb vres clamp up dn vbp vbpc vocm vlo vhi ready pd 0 routes

* INJECTION
Vinj vsink vctl dc 0 ac 1
Iinj 0 vctl dc 0 ac 0


.control
set num_threads=1
* The transient start of the ac bench, because with the drawn leaves the default start stopped
* with "timestep too small" at tt. The setting holds for both operating points.
optran 0 0 0 20n 40u 0

* residual at ilo
op
let sink_lo_ua = v(vres) / 200e3 * 1e6
echo "sink_lo_ua = $&sink_lo_ua"
ac dec 40 1k 1g
let tv = -v(vctl) / v(vsink)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 1g
let ti = 1 / (-i(vinj)) - 1
let tvr = real(ac1.tv)
let tvi = imag(ac1.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata dc_loop_lo.dat tvr tvi tir tii

* residual at ihi
alter iph dc=2.3u
alter @vinj[acmag]=1
alter @iinj[acmag]=0
op
let sink_hi_ua = v(vres) / 200e3 * 1e6
echo "sink_hi_ua = $&sink_hi_ua"
ac dec 40 1k 1g
let tv = -v(vctl) / v(vsink)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 1g
let ti = 1 / (-i(vinj)) - 1
let tvr = real(ac3.tv)
let tvi = imag(ac3.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata dc_loop_hi.dat tvr tvi tir tii
.endc
.end
