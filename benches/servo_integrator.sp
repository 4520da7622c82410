servo error integrator, unity-gain frequency from (outp - outn) to vctl

.param ires=0.7u
.param k=8.3

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
Ibp vbp 0 10u

* POWER-DOWN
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
Eoutp drivep 0 vol='v(vcm) + 0.5*k*(v(held)-v(vcm))'
Eoutn driven 0 vol='v(vcm) - 0.5*k*(v(held)-v(vcm))'

* DIFFERENTIAL DRIVE
Vacp outp drivep dc 0 ac 0.5 0
Vacn outn driven dc 0 ac 0.5 180

* PHOTOCURRENT
Iph 0 inp {ires}

* DEVICE UNDER TEST
* The loop closes at DC through Lhold, which sets the operating point, and is open in .ac,
* where Chold holds the stand-in's input. vctl drives the sink gate, as in the receiver, so it
* carries the sink's gate capacitance with the block's own.
Xdut outp outn vctl vctl inp inn vres clamp vbp pd avdd dvdd 0 servo
Lhold inp held 1e6
Chold held 0 1
Cclamp clamp 0 5f

.control
set num_threads=1
save v(vctl) v(outp) v(outn)
ac dec 40 10k 1g
let gain = db(v(vctl) / (v(outp) - v(outn)))
meas ac f_cross when gain=0 fall=1
let funity = f_cross / 1e6
let low = gain[0]
echo "f_unity_mhz = $&funity"
echo "gain_10khz_db = $&low"
.endc
.end
