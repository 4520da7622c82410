offload unit sinks, DC current against the number of lines on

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
* Held by the bench, standing in for the TIA inputs at one second-stage vgs.
.param vin=0.52 lines=0
Vinp inp 0 {vin}
Vinn inn 0 {vin}

* LINE DRIVERS
* Kit buffers on dvdd, as in the top level, fed through 1k.
Vc1 c1 0 {lines >= 1 ? vddd : 0}
Rc1 c1 a1 1k
Xbuf1 t1 a1 dvdd 0 sg13g2_buf_1
Vc2 c2 0 {lines >= 2 ? vddd : 0}
Rc2 c2 a2 1k
Xbuf2 t2 a2 dvdd 0 sg13g2_buf_1
Vc3 c3 0 {lines >= 3 ? vddd : 0}
Rc3 c3 a3 1k
Xbuf3 t3 a3 dvdd 0 sg13g2_buf_1
Vc4 c4 0 {lines >= 4 ? vddd : 0}
Rc4 c4 a4 1k
Xbuf4 t4 a4 dvdd 0 sg13g2_buf_1
Vc5 c5 0 {lines >= 5 ? vddd : 0}
Rc5 c5 a5 1k
Xbuf5 t5 a5 dvdd 0 sg13g2_buf_1
Vc6 c6 0 {lines >= 6 ? vddd : 0}
Rc6 c6 a6 1k
Xbuf6 t6 a6 dvdd 0 sg13g2_buf_1
Vc7 c7 0 {lines >= 7 ? vddd : 0}
Rc7 c7 a7 1k
Xbuf7 t7 a7 dvdd 0 sg13g2_buf_1
Vc8 c8 0 {lines >= 8 ? vddd : 0}
Rc8 c8 a8 1k
Xbuf8 t8 a8 dvdd 0 sg13g2_buf_1
Vc9 c9 0 {lines >= 9 ? vddd : 0}
Rc9 c9 a9 1k
Xbuf9 t9 a9 dvdd 0 sg13g2_buf_1
Vc10 c10 0 {lines >= 10 ? vddd : 0}
Rc10 c10 a10 1k
Xbuf10 t10 a10 dvdd 0 sg13g2_buf_1
Vc11 c11 0 {lines >= 11 ? vddd : 0}
Rc11 c11 a11 1k
Xbuf11 t11 a11 dvdd 0 sg13g2_buf_1
Vc12 c12 0 {lines >= 12 ? vddd : 0}
Rc12 c12 a12 1k
Xbuf12 t12 a12 dvdd 0 sg13g2_buf_1
Vc13 c13 0 {lines >= 13 ? vddd : 0}
Rc13 c13 a13 1k
Xbuf13 t13 a13 dvdd 0 sg13g2_buf_1
Vc14 c14 0 {lines >= 14 ? vddd : 0}
Rc14 c14 a14 1k
Xbuf14 t14 a14 dvdd 0 sg13g2_buf_1
Vc15 c15 0 {lines >= 15 ? vddd : 0}
Rc15 c15 a15 1k
Xbuf15 t15 a15 dvdd 0 sg13g2_buf_1

XDUT inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload

.control
set num_threads=1
let worst = 0

* inp at 0.52 V
alterparam vin = 0.52
foreach n 0 1 10 15
  alterparam lines = $n
  reset
  op
  let isink = -i(Vinp) * 1e6
  if $n > 0
    let err = (isink / ($n * 0.5) - 1) * 100
    if abs(err) > abs(worst)
      let worst = err
    end
  end
  echo "sink_ua_lo$n = $&isink"
end
let iinn = -i(Vinn) * 1e6
echo "inn_ua_lo = $&iinn"

* inp at 0.85 V
alterparam vin = 0.85
foreach n 0 1 10 15
  alterparam lines = $n
  reset
  op
  let isink = -i(Vinp) * 1e6
  if $n > 0
    let err = (isink / ($n * 0.5) - 1) * 100
    if abs(err) > abs(worst)
      let worst = err
    end
  end
  echo "sink_ua_hi$n = $&isink"
end
let iinn = -i(Vinn) * 1e6
echo "inn_ua_hi = $&iinn"

echo "unit_err_pct = $&worst"
.endc
.end
