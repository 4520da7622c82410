cmfb supply current at its operating point
* The reference and vocm come from kit devices sized as in the bias block, so both follow the
* corner. The outputs sit at vocm, where the common-mode loop holds them.

* SUPPLIES
Vavdd avdd 0 {vdd}
Vsense avdd avdd_cmfb 0

* REFERENCE
XMref vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Iref vbp 0 10u
XMvn vocm vocm 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Ivocm avdd vocm 8.4u

* OUTPUTS
* Both move together with the AC source, for the gain from the sensed common mode to vcmfb.
Vcommon common 0 dc 0 ac 1
Eoutp outp common vocm 0 1
Eoutn outn common vocm 0 1

* DEVICE UNDER TEST
Xdut outp outn vocm vcmfb vbp avdd_cmfb 0 cmfb

* LOAD GATES
* The two XM4 gates of the loads leaf, drains at their operating point
Vd1 d1 0 1.2
XM4P d1 vcmfb 0 0 sg13_hv_nmos w=10u l=3u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XM4N d1 vcmfb 0 0 sg13_hv_nmos w=10u l=3u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u

.options reltol=1e-4 method=gear
.control
set num_threads=1
save vsense#branch v(vcmfb) v(vocm)
tran 10n 20u
meas tran isupply avg vsense#branch from=15u to=20u
meas tran vcmfb_v find v(vcmfb) at=20u
meas tran vocm_v find v(vocm) at=20u
let idd_ua = isupply * 1e6
echo "idd_ua = $&idd_ua"
echo "vcmfb_v = $&vcmfb_v"
echo "vocm_v = $&vocm_v"

ac dec 20 10 100meg
let gain = db(v(vcmfb))
meas ac cm_gain_db find gain at=100
echo "cm_gain_db = $&cm_gain_db"
.endc
.end
