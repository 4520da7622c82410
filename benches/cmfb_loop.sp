nislume output common-mode loop, broken at the cmfb output
* Double injection between the cmfb output (vcmfb_out) and the tia's load gates (vcmfb).
.param code=2
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iph vpd inp dc 2u

Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias
Xcore inp inn outp outn outp outn d1p d1n tail 0 tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd 0 tia_loads
Xcmfb outp outn vocm vcmfb_out vbp avdd 0 cmfb
Xservo outp outn vctl vctl inp inn vres clamp vbp pd avdd dvdd 0 servo
Xwindow vres vlo vhi up dn vbp pd avdd dvdd 0 window
Xoffload inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload
Xroutes inp inn outp outn d1p d1n tail vcmfb_out vres clamp up dn vbp vbpc vocm vlo vhi ready pd 0 routes

* INJECTION
Vinj vcmfb vcmfb_out dc 0 ac 1
Iinj 0 vcmfb_out dc 0 ac 0


.control
set num_threads=1
* Gmin and source stepping are skipped and the transient start runs 40 us at 20 ns steps, as in
* the ac bench. With the drawn cmfb the default start stops with "timestep too small" at tt.
optran 0 0 0 20n 40u 0
op
ac dec 40 10k 1g
let tv = -v(vcmfb_out) / v(vcmfb)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10k 1g
let ti = 1 / (-i(vinj)) - 1
let tvr = real(ac1.tv)
let tvi = imag(ac1.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata cmfb_loop.dat tvr tvi tir tii
.endc
.end
