tia differential transimpedance and bandwidth
.include benches/include/tia_block.inc

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(outp) v(outn) v(xdut.d1p) v(xdut.d1n) v(vocm) v(vcmfb) i(vrr) i(vddtia) i(vddcm)
op
let rf1 = -1/i(vrr)
let irf1p = 1e6*(v(outp) - v(xdut.d1p))/rf1
let irf1n = 1e6*(v(outn) - v(xdut.d1n))/rf1
let irf1 = max(abs(irf1p), abs(irf1n))
let vocmd = 1e3*(0.5*(v(outp) + v(outn)) - v(vocm))
let vcm = 1e3*0.5*(v(outp) + v(outn))
let itia = 1e6*i(vddtia)
let icmfb = 1e6*i(vddcm)
echo "irf1_ua = $&irf1"
echo "idd_tia_ua = $&itia"
echo "idd_cmfb_ua = $&icmfb"
echo "vout_cm_mv = $&vcm"
echo "vout_cm_error_mv = $&vocmd"
ac dec 100 100k 1g
let zt = abs(v(outp) - v(outn))
meas ac zt3_ohm find zt at=3e6
let thr = 0.7071*zt3_ohm
meas ac fbw_hz when zt=thr fall=1 from=3e6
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
