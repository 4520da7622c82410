.include cells/tia.spice

* SUPPLIES AND BIAS
* vbpc comes from a second pMOS diode under the vbp diode, so the l=2u
* sources keep a full vsg of drain-source voltage.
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
* photodiode and dummy with the sink and offload drains, returned to ground
Cpdp inp 0 5.5p
Cpdn inn 0 5.5p
Iph 0 inp dc 0 ac 1

* DEVICE UNDER TEST
Xdut inp inn outp outn outp outn vcmfb vbp vbpc pd avddt 0 tia
Xcm outp outn vocm vcmfb vbp avddc 0 cmfb
Vddtia avdd avddt 0
Vddcm avdd avddc 0
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* RF1 REPLICA
* reads the rppd value at this corner, for the current in Rf1
XRREP rr 0 0 rppd w=1u l=85.4u b=0
Vrr rr 0 1
