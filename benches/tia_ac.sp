tia differential transimpedance and bandwidth

* SUPPLIES AND BIAS
* vbpc comes from a second pMOS diode under the vbp diode, so the l=2u
* sources keep a full vsg of drain-source voltage.
Vavdd avdd 0 {vdd}
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMBC vbpc vbpc vbp avdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
Ibp vbpc 0 10u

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
Xdut inp inn outp outn outp outn vcmfb vbp vbpc avddt 0 tia
Xcm outp outn vocm vcmfb vbp avddc 0 cmfb
Vddtia avdd avddt 0
Vddcm avdd avddc 0
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* RF1 REPLICA
* reads the rppd value at this corner, for the current in Rf1
XRREP rr 0 0 rppd w=1u l=85.4u b=0
Vrr rr 0 1

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(outp) v(outn) v(xdut.d1p) v(xdut.d1n) v(vocm) v(vcmfb) i(vrr) i(vddtia) i(vddcm) @n.xdut.xm5p.nsg13_hv_nmos[gm]
op
let rf1 = -1/i(vrr)
let irf1p = 1e6*(v(outp) - v(xdut.d1p))/rf1
let irf1n = 1e6*(v(outn) - v(xdut.d1n))/rf1
let irf1 = max(abs(irf1p), abs(irf1n))
let gm5 = 1e3*@n.xdut.xm5p.nsg13_hv_nmos[gm]
let vocmd = 1e3*(0.5*(v(outp) + v(outn)) - v(vocm))
let vcm = 1e3*0.5*(v(outp) + v(outn))
let itia = 1e6*i(vddtia)
let icmfb = 1e6*i(vddcm)
echo "irf1_ua = $&irf1"
echo "idd_tia_ua = $&itia"
echo "idd_cmfb_ua = $&icmfb"
echo "gm5_ms = $&gm5"
echo "vout_cm_mv = $&vcm"
echo "vout_cm_error_mv = $&vocmd"
ac dec 100 100k 1g
let zt = abs(v(outp) - v(outn))
meas ac zt3_ohm find zt at=3e6
let thr = 0.7071*zt3_ohm
meas ac fbw_hz when zt=thr fall=last
meas ac ztpk_ohm max zt
let ztk = zt3_ohm/1e3
let bw = fbw_hz/1e6
let pk = 20*log10(ztpk_ohm/zt3_ohm)
echo "zt_kohm = $&ztk"
echo "bw_mhz = $&bw"
echo "peaking_db = $&pk"
alter iph dc = 1u
op
let vdm = 1e3*(v(outp) - v(outn))
echo "vout_dm_1ua_mv = $&vdm"
.endc
.end
