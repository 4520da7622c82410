cmfb common-mode loop gain broken at vcmfb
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
Xdut inp inn outp outn outp outn vcmfbt vbp vbpc pd avdd 0 tia
Xcm outp outn vocm vcmfb vbp avdd 0 cmfb
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* INJECTION
* Voltage and then current are injected at the break, combined as in Middlebrook's
* method, because vcmfb is a diode node and not a low impedance against the load gates.
Vinj vcmfbt vcmfb dc 0 ac 1
Iinj 0 vcmfbt dc 0 ac 0

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(vcmfb) v(vcmfbt) i(vinj)
* The transient start of the cmfb_loop bench, because the drawn cmfb's default start stopped
* with "timestep too small" at ss, 3.0 V, 0 C.
optran 0 0 0 20n 40u 0
ac dec 50 10k 2g
let tv = -v(vcmfb)/v(vcmfbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10k 2g
let ti = i(vinj)/(1 - i(vinj))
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
