servo loop gain broken between vctl and vsink

.param ires=0.7u
.param k=8.3

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
Ibp vbp 0 10u

* POWER-DOWN
* released, as the bias block drives it while the receiver runs
Vrelease release 0 0
Rrelease release pd 1k

* COMMON MODE
Iocm avdd ocm 35u
XMO ocm ocm 0 0 sg13_hv_nmos w=20u l=0.5u ng=2 ad=4p as=4p pd=24u ps=24u
Ecm vcm 0 ocm 0 1

* TRANSIMPEDANCE STAND-IN
Cin inp 0 5.5p
XRIN inp sense 0 rppd w=2u l=19u b=0
Vsense sense vcm 0
* a copy of the input network holds inn at the input level
Cinn inn 0 5.5p
XRINN inn sense 0 rppd w=2u l=19u b=0
Eoutp outp 0 vol='v(vcm) + 0.5*k*(v(inp)-v(vcm))'
Eoutn outn 0 vol='v(vcm) - 0.5*k*(v(inp)-v(vcm))'
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* PHOTOCURRENT
Iph 0 inp {ires}

* DEVICE UNDER TEST
Xdut outp outn vctl vsink inp inn vres clamp vbp pd avdd dvdd 0 servo
Cclamp clamp 0 5f

* INJECTION
* Voltage and current are injected in turn at the break and combined as in Middlebrook's
* double-injection method, because vctl is not a low impedance against the sink gate.
Vinj vsink vctl dc 0 ac 1
Iinj 0 vsink dc 0 ac 0

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(vctl) v(vsink) i(vinj)
ac dec 40 1k 1g
let tv = -v(vctl)/v(vsink)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac f_cross when mag=0 fall=1
meas ac phase_cross find phase when mag=0 fall=1
let pm = 180 + phase_cross
let fcm = f_cross/1e6
let low = mag[0]
echo "f_cross_mhz = $&fcm"
echo "pm_deg = $&pm"
echo "gain_1khz_db = $&low"
.endc
.end
