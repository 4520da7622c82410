tia and cmfb input-referred noise current at 5 MHz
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
Iph 0 inp dc 0 ac 1

* DEVICE UNDER TEST
Xdut inp inn outp outn outp outn vcmfb vbp vbpc pd avdd 0 tia
Xcm outp outn vocm vcmfb vbp avdd 0 cmfb
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

.options reltol=1e-4 method=gear sparse
.control
set num_threads=1
noise v(outp, outn) iph lin 1 5e6 5e6
setplot noise1
let in = 1e12*inoise_spectrum
echo "in_pa = $&in"
.endc
.end
