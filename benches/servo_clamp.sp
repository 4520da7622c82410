servo clamp on a falling photocurrent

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

* PHOTOCURRENT AND ONE OFFLOAD STEP
* One 0.5 uA offload step stays on, so the fall to zero leaves the sink a deficit to wind on.
Iph 0 inp pwl(0 1u 5u 1u 5.01u 0 25u 0 25.01u 1u)
Ioffload inp 0 0.5u

* DEVICE UNDER TEST
Xdut outp outn vctl vsink inp inn vres clamp vbp pd avdd dvdd 0 servo
Vloop vsink vctl 0
XLOAD clampb clamp dvdd 0 sg13g2_inv_1
Ehalf half 0 dvdd 0 0.5

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(vctl) v(vres) v(clamp) v(outp) v(outn) v(half)
tran 5n 40u 0 20n
let vd = v(outp) - v(outn)
meas tran vctl_before find v(vctl) at=4.9u
meas tran vctl_min min v(vctl) from=5u to=25u
meas tran vctl_held find v(vctl) at=24.9u
meas tran vres_held find v(vres) at=24.9u
meas tran flag_before max v(clamp) from=1u to=4.9u
meas tran t_set when v(clamp)=v(half) rise=1 from=5u
meas tran t_clear when v(clamp)=v(half) fall=1 from=25u
meas tran vd_after find vd at=39.9u
meas tran t_settle when vd=1m fall=1 from=25.05u
let clamp_set_us = (t_set - 5.01u)*1e6
let clamp_clear_us = (t_clear - 25.01u)*1e6
let vdmv = vd_after*1e3
let recover_us = (t_settle - 25.01u)*1e6
let vresmv = vres_held*1e3
echo "vctl_before_v = $&vctl_before"
echo "vctl_min_v = $&vctl_min"
echo "vctl_held_v = $&vctl_held"
echo "vres_held_mv = $&vresmv"
echo "flag_before_v = $&flag_before"
echo "clamp_set_us = $&clamp_set_us"
echo "clamp_clear_us = $&clamp_clear_us"
echo "recover_us = $&recover_us"
echo "vdiff_recovered_mv = $&vdmv"
.endc
.end
