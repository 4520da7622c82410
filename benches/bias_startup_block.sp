bias block start-up from an avdd ramp

* SUPPLIES
* The block and its loads ramp together, each through its own source so that the block's
* current is read alone.
Vavdd avdd 0 pwl(0 0 5u {vdd})
Vload avdd_load 0 pwl(0 0 5u {vdd})
Vdvdd dvdd 0 {vddd}

* REFERENCE SINK
* A cascoded nMOS mirror on a steady bench supply, then 10k and a pad's capacitance.
Vbench bench 0 3.3
Iref bench nsink 10u
XMsd nsink nsink 0 0 sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMso sink1 nsink 0 0 sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Vcas ncas 0 1.85
XMsc sink ncas sink1 0 sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Rsource sink ibias 10k
Cpad ibias 0 1p

* ENABLE
Venable enable_source 0 {vddd}
Renable enable_source en 200

XDUT ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias

* LOADS
* Tail source and cascode at the plan's worst headroom (pair sources 1.35 V below avdd).
XMtail tail1 vbp avdd_load avdd_load sg13_hv_pmos w=150u l=2u ng=10 ad=25.5p as=30.6p pd=165u ps=198u
XMtailc tail vbpc tail1 avdd_load sg13_hv_pmos w=150u l=0.5u ng=10 ad=25.5p as=30.6p pd=165u ps=198u
Bpair pair 0 v=v(avdd_load) > 1.35 ? v(avdd_load) - 1.35 : 0
Vtail tail pair 0
* 10 uA probe source, the unit the vbp row is written for
XMprobe probe1 vbp avdd_load avdd_load sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMprobec probe vbpc probe1 avdd_load sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Vprobe probe pair 0
* other gates on vbp and vbpc
Cvbp vbp avdd_load 1p
Cvbpc vbpc avdd_load 0.5p
* M5 as the tia uses it, the device vocm must match
.param m5_w=20u m5_ng=2 m5_i=35u
Im5 avdd_load m5 {m5_i}
XMm5 m5 m5 0 0 sg13_hv_nmos w={m5_w} l=0.5u ng={m5_ng} ad={0.17e-6*m5_w} as={0.2e-6*m5_w} pd={m5_w+0.68e-6} ps={1.2*m5_w}
* comparator and cmfb inputs
Cvocm vocm 0 50f
Cvlo vlo 0 30f
Cvhi vhi 0 30f
* controller input
Xctl ctl ready dvdd 0 sg13g2_inv_1
* power-down switch gates of the other blocks
Cpd pd 0 10f
* Rs replica of the same geometry, read at 1 V to turn vlo and vhi into currents
Vrs rs 0 1
XRs rs rsb 0 rppd w=0.5e-6 l=393.5e-6 b=0
Vrsb rsb 0 0

.control
set num_threads=1
save v(vbp) v(vbpc) v(vocm) v(vlo) v(vhi) v(ready) v(m5) v(probe1) v(tail1) i(Vavdd) i(Vprobe) i(Vtail) i(Vrsb) v(avdd) v(xdut.det)
tran 5n 30u 0 20n
let n = length(time) - 1
let vbpf = v(vbp)[n]
let vbpcf = v(vbpc)[n]
let vocmf = v(vocm)[n]
let vlof = v(vlo)[n]
let vhif = v(vhi)[n]

* settle time: last moment any reference is more than 2 mV from its final value
let bad = (abs(v(vbp) - vbpf) gt 2m) + (abs(v(vbpc) - vbpcf) gt 2m) + (abs(v(vocm) - vocmf) gt 2m) + (abs(v(vlo) - vlof) gt 2m) + (abs(v(vhi) - vhif) gt 2m)
let tbad = time * (bad gt 0)
let settle_us = vecmax(tbad) * 1e6

meas tran tready when v(ready)=0.6 rise=1
meas tran tdetect when v(xdut.det)=0.5 fall=last
let ready_us = tready * 1e6
let detect_v = v(avdd)[n] * tdetect / 5u
let early = v(ready) * (time lt 5.5u)
let ready_early_v = vecmax(early)

let vocm_v = vocmf
let vocm_err_mv = (vocmf - v(m5)[n]) * 1e3
let vlo_mv = vlof * 1e3
let vhi_mv = vhif * 1e3
let rrep = 1 / i(Vrsb)[n]
let ilo_ua = vlof / rrep * 1e6
let ihi_ua = vhif / rrep * 1e6
let idd_ua = -i(Vavdd)[n] * 1e6
let iprobe_ua = i(Vprobe)[n] * 1e6
let itail_ua = i(Vtail)[n] * 1e6
let vsd_probe_mv = (v(avdd)[n] - v(probe1)[n]) * 1e3
let vsd_tail_mv = (v(avdd)[n] - v(tail1)[n]) * 1e3
let margin_probe_mv = vsd_probe_mv - @n.xmprobe.nsg13_hv_pmos[vdss] * 1e3
let margin_tail_mv = vsd_tail_mv - @n.xmtail.nsg13_hv_pmos[vdss] * 1e3

echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_early_v = $&ready_early_v"
echo "detect_v = $&detect_v"
echo "vocm_v = $&vocm_v"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vlo_mv = $&vlo_mv"
echo "vhi_mv = $&vhi_mv"
echo "ilo_ua = $&ilo_ua"
echo "ihi_ua = $&ihi_ua"
echo "idd_ua = $&idd_ua"
echo "iprobe_ua = $&iprobe_ua"
echo "itail_ua = $&itail_ua"
echo "vsd_probe_mv = $&vsd_probe_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "margin_probe_mv = $&margin_probe_mv"
echo "margin_tail_mv = $&margin_tail_mv"
.endc
.end
