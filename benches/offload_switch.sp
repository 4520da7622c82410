offload unit switching, charge on inp and line kick

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMbias vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Ibias vbp 0 10u

* POWER-DOWN
* released, as the bias block drives it while the receiver runs
Vrelease release 0 0
Rrelease release pd 1k

* INPUT NODES
Vinp inp 0 0.52
Vinn inn 0 0.52

* LINE DRIVERS
* Lines 1 to 4 held on; line 5 steps on at 2 us and off at 12 us with 100 ps edges.
Vc1 c1 0 {vddd}
Rc1 c1 a1 1k
Xbuf1 t1 a1 dvdd 0 sg13g2_buf_1
Vc2 c2 0 {vddd}
Rc2 c2 a2 1k
Xbuf2 t2 a2 dvdd 0 sg13g2_buf_1
Vc3 c3 0 {vddd}
Rc3 c3 a3 1k
Xbuf3 t3 a3 dvdd 0 sg13g2_buf_1
Vc4 c4 0 {vddd}
Rc4 c4 a4 1k
Xbuf4 t4 a4 dvdd 0 sg13g2_buf_1
Vc5 c5 0 pwl(0 0 2u 0 2.0001u {vddd} 12u {vddd} 12.0001u 0)
Rc5 c5 a5 1k
Xbuf5 t5 a5 dvdd 0 sg13g2_buf_1
Vc6 c6 0 0
Rc6 c6 a6 1k
Xbuf6 t6 a6 dvdd 0 sg13g2_buf_1
Vc7 c7 0 0
Rc7 c7 a7 1k
Xbuf7 t7 a7 dvdd 0 sg13g2_buf_1
Vc8 c8 0 0
Rc8 c8 a8 1k
Xbuf8 t8 a8 dvdd 0 sg13g2_buf_1
Vc9 c9 0 0
Rc9 c9 a9 1k
Xbuf9 t9 a9 dvdd 0 sg13g2_buf_1
Vc10 c10 0 0
Rc10 c10 a10 1k
Xbuf10 t10 a10 dvdd 0 sg13g2_buf_1
Vc11 c11 0 0
Rc11 c11 a11 1k
Xbuf11 t11 a11 dvdd 0 sg13g2_buf_1
Vc12 c12 0 0
Rc12 c12 a12 1k
Xbuf12 t12 a12 dvdd 0 sg13g2_buf_1
Vc13 c13 0 0
Rc13 c13 a13 1k
Xbuf13 t13 a13 dvdd 0 sg13g2_buf_1
Vc14 c14 0 0
Rc14 c14 a14 1k
Xbuf14 t14 a14 dvdd 0 sg13g2_buf_1
Vc15 c15 0 0
Rc15 c15 a15 1k
Xbuf15 t15 a15 dvdd 0 sg13g2_buf_1

XDUT inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload

.control
set num_threads=1
save i(Vinp) v(xdut.g)
tran 0.2n 22u 0 2n
let isink = -i(Vinp)
meas tran ion avg isink from=10u to=11.9u
meas tran ioff avg isink from=20u to=21.9u
let excess_on = isink - ion
let excess_off = isink - ioff

* charge beyond the settled step: the edge itself (50 ns) and the whole dwell (8 us)
meas tran qon_edge integ excess_on from=2u to=2.05u
meas tran qoff_edge integ excess_off from=12u to=12.05u
meas tran qon_dwell integ excess_on from=2u to=10u
meas tran qoff_dwell integ excess_off from=12u to=20u
meas tran gline avg v(xdut.g) from=1u to=1.9u
meas tran gon min v(xdut.g) from=2u to=4u
meas tran goff max v(xdut.g) from=12u to=14u

let step_ua = (ion - ioff) * 1e6
let q_on_edge_fc = qon_edge * 1e15
let q_off_edge_fc = qoff_edge * 1e15
let q_on_dwell_fc = qon_dwell * 1e15
let q_off_dwell_fc = qoff_dwell * 1e15
let kick_on_mv = (gon - gline) * 1e3
let kick_off_mv = (goff - gline) * 1e3
echo "step_ua = $&step_ua"
echo "q_on_edge_fc = $&q_on_edge_fc"
echo "q_off_edge_fc = $&q_off_edge_fc"
echo "q_on_dwell_fc = $&q_on_dwell_fc"
echo "q_off_dwell_fc = $&q_off_dwell_fc"
echo "kick_on_mv = $&kick_on_mv"
echo "kick_off_mv = $&kick_off_mv"
.endc
.end
