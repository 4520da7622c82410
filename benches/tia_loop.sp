nislume differential transimpedance loop, broken at the second-stage outputs
* Double injection at the break between the second-stage outputs (outp, outn) and the far ends
* of Rf2 (fbp, fbn): a differential voltage first, then a differential current. The servo sets
* the operating point but is held still in .ac by a large L and C on the sink gate, so the
* return ratio is that of the transimpedance loop alone. The servo loop crosses near 0.4 MHz,
* fifty times below this loop, and has a bench of its own.
.param code=2
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iph vpd inp dc 2u

Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias
Xcore inp inn outp outn fbp fbn d1p d1n tail 0 tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd 0 tia_loads
Xcmfb outp outn vocm vcmfb vbp avdd 0 cmfb
Xservo outp outn vctl vsink inp inn vres clamp vbp pd avdd dvdd 0 servo
Lhold vctl vsink 1e6
Chold vsink 0 1
Xwindow vres vlo vhi up dn vbp pd avdd dvdd 0 window
Xoffload inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload
Xroutes inp inn outp outn d1p d1n tail vcmfb vres clamp up dn vbp vbpc vocm vlo vhi ready pd 0 routes

* INJECTION
Vinjp fbp outp dc 0 ac 0.5 0
Vinjn fbn outn dc 0 ac 0.5 180
Iinjp 0 outp dc 0 ac 0 0
Iinjn 0 outn dc 0 ac 0 180


.control
set num_threads=1
* the transient start of the ac bench
optran 0 0 0 20n 40u 0
op
ac dec 40 100k 1g
let tv = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 40 100k 1g
let ti = 1 / (-(i(vinjp) - i(vinjn)) / 2) * 0.5 - 1
let tvr = real(ac1.tv)
let tvi = imag(ac1.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata tia_loop.dat tvr tvi tir tii
.endc
.end
