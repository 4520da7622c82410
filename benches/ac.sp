nislume differential transimpedance and upper bandwidth
.param code=2
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/enable.inc
.include benches/include/held_code.inc

Iph vpd inp dc 2u ac 1

Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd 0 nislume_analog


.control
set num_threads=1
* Gmin and source stepping are skipped and the transient start runs 40 us at 20 ns steps. With
* the default start (100 ns steps to 10 us) the operating point at ff, 3.6 V, 0 C with res and cap
* wcs stops with "timestep too small". The setting also holds for the operating point of the .ac.
optran 0 0 0 20n 40u 0
op
let out_cm_v = (v(outp) + v(outn)) / 2
let out_diff_mv = (v(outp) - v(outn)) * 1000
* Rf1 current from its nominal 22 kOhm, within the 10% of the rppd corner. An rppd replica held
* at 1 V for the exact value made the fast_cold operating point fail.
let rf1_ohm = 22e3
let rf1_p_ua = (v(outp) - v(xanalog.d1p)) / rf1_ohm * 1e6
let rf1_n_ua = (v(outn) - v(xanalog.d1n)) / rf1_ohm * 1e6
echo "out_cm_v = $&out_cm_v"
echo "out_diff_mv = $&out_diff_mv"
echo "rf1_p_ua = $&rf1_p_ua"
echo "rf1_n_ua = $&rf1_n_ua"

ac dec 40 10k 200meg
let zt = vm(outp, outn)
meas ac zt_ohm find zt at=3e6
let limit = zt_ohm / sqrt(2)
meas ac bw_hz when zt=limit fall=1 from=3e6
meas ac peak_ohm max zt from=1e6 to=100e6
let zt_kohm = zt_ohm / 1000
let bw_mhz = bw_hz / 1e6
let peaking_db = 20 * log10(peak_ohm / zt_ohm)
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
wrdata ac_zt.dat zt
.endc
.end
