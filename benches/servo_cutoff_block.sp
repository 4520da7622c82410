servo low cut-off with a transimpedance stand-in

.param ires=0.7u
.param istep=0.1u
.param k=8.3

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vservo avdd_servo 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
Ibp vbp 0 10u

* POWER-DOWN
* released, as the bias block drives it while the receiver runs
Vrelease release 0 0
Rrelease release pd 1k

* COMMON MODE
* The common mode is a diode replica of the second-stage device, as in the bias block.
Iocm avdd ocm 35u
XMO ocm ocm 0 0 sg13_hv_nmos w=20u l=0.5u ng=2 ad=4p as=4p pd=24u ps=24u
Ecm vcm 0 ocm 0 1

* TRANSIMPEDANCE STAND-IN
* Rin (rppd) and Cin give the 12 MHz input pole, and k Rin is the 20k transimpedance, so Rt
* follows the rppd corner as the real Rf2 does.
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
Iph 0 inp pwl(0 {ires+istep/2} 2u {ires+istep/2} 2.01u {ires-istep/2})

* DEVICE UNDER TEST
Xdut outp outn vctl vsink inp inn vres clamp vbp pd avdd_servo dvdd 0 servo
Vloop vsink vctl 0
Cclamp clamp 0 5f

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(outp) v(outn) v(vctl) v(vres) v(inp) v(sense) v(clamp) i(vservo) i(vsense)
op
let rtk = 8.3e-3*(v(inp)-v(sense))/i(vsense)
let iddu = -1e6*i(vservo)
echo "rt_kohm = $&rtk"
echo "idd_ua = $&iddu"
tran 1n 6u 0 2n
let vd = v(outp) - v(outn)
meas tran vbase find vd at=5.99u
meas tran vlow min vd from=2u to=3u
meas tran tlow min_at vd from=2u to=3u
* The decay is taken against the settled level at the end, so a finite loop gain leaves no bias.
let l50 = vbase + 0.5*(vlow - vbase)
let l20 = vbase + 0.2*(vlow - vbase)
meas tran t50 when vd=$&l50 rise=1 from=$&tlow
meas tran t20 when vd=$&l20 rise=1 from=$&tlow
let tau = (t20 - t50)/ln(2.5)
let flow = 1e-6/(2*pi*tau)
echo "f_low_mhz = $&flow"
.endc
.end
