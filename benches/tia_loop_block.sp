tia differential loop gain broken between the second-stage outputs and fbp fbn
.include cells/tia.spice

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMBC vbpc vbpc vbp avdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
Ibp vbpc 0 10u

* POWER-DOWN
* released, as the bias block drives it while the receiver runs
Vrelease release 0 0
Rrelease release pd 1k

* COMMON MODE
XMOP ocmc vbp avdd avdd sg13_hv_pmos w=35u l=2u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u
XMOPC vocm vbpc ocmc avdd sg13_hv_pmos w=35u l=0.5u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u
XMO vocm vocm 0 0 sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u

* INPUTS
Cpdp inp 0 5.5p
Cpdn inn 0 5.5p

* DEVICE UNDER TEST
Xdut inp inn outp outn fbp fbn vcmfb vbp vbpc pd avdd 0 tia
Xcm outp outn vocm vcmfb vbp avdd 0 cmfb
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* INJECTION
* Differential voltage and then current injection at the break, combined as in
* Middlebrook's method. The injection is balanced, so the common-mode loop stays quiet.
Vinjp fbp outp dc 0 ac 0.5
Vinjn fbn outn dc 0 ac 0.5 180
Iinjp 0 fbp dc 0 ac 0
Iinjn 0 fbn dc 0 ac 0

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(outp) v(outn) v(fbp) v(fbn) i(vinjp) i(vinjn)
ac dec 50 10k 2g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 50 10k 2g
let idrv = i(vinjp) - i(vinjn)
let ti = idrv/(1 - idrv)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fc_hz when mag=0 fall=1
meas ac ph_deg find phase when mag=0 fall=1
meas ac dc_gain_db find mag at=10e3
let pm = 180 + ph_deg
let fcm = fc_hz/1e6
echo "f_cross_mhz = $&fcm"
echo "pm_deg = $&pm"
.endc
.end
