offload current noise on inp with ten lines on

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
* inp is held through a zero-volt sense source; Hsense turns its current into volts, one volt
* per ampere, so the output noise reads directly in A/rtHz.
.param vin=0.52
Vinp inp hold 0
Vhold hold 0 {vin} ac 1
Vinn inn 0 {vin}
Hsense sense 0 Vinp 1
Rsense sense 0 1g

* LINE DRIVERS
* Lines 1 to 10 on, the rest off.
Vc1 a1 0 {vddd}
Xbuf1 t1 a1 dvdd 0 sg13g2_buf_1
Vc2 a2 0 {vddd}
Xbuf2 t2 a2 dvdd 0 sg13g2_buf_1
Vc3 a3 0 {vddd}
Xbuf3 t3 a3 dvdd 0 sg13g2_buf_1
Vc4 a4 0 {vddd}
Xbuf4 t4 a4 dvdd 0 sg13g2_buf_1
Vc5 a5 0 {vddd}
Xbuf5 t5 a5 dvdd 0 sg13g2_buf_1
Vc6 a6 0 {vddd}
Xbuf6 t6 a6 dvdd 0 sg13g2_buf_1
Vc7 a7 0 {vddd}
Xbuf7 t7 a7 dvdd 0 sg13g2_buf_1
Vc8 a8 0 {vddd}
Xbuf8 t8 a8 dvdd 0 sg13g2_buf_1
Vc9 a9 0 {vddd}
Xbuf9 t9 a9 dvdd 0 sg13g2_buf_1
Vc10 a10 0 {vddd}
Xbuf10 t10 a10 dvdd 0 sg13g2_buf_1
Vc11 a11 0 {0}
Xbuf11 t11 a11 dvdd 0 sg13g2_buf_1
Vc12 a12 0 {0}
Xbuf12 t12 a12 dvdd 0 sg13g2_buf_1
Vc13 a13 0 {0}
Xbuf13 t13 a13 dvdd 0 sg13g2_buf_1
Vc14 a14 0 {0}
Xbuf14 t14 a14 dvdd 0 sg13g2_buf_1
Vc15 a15 0 {0}
Xbuf15 t15 a15 dvdd 0 sg13g2_buf_1

XDUT inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload

.control
set num_threads=1

* inp at 0.52 V
alterparam vin = 0.52
reset
op
let isink = -i(Vhold) * 1e6
echo "sink at 0.52 V: $&isink uA"
noise v(sense) Vhold lin 3 4.9meg 5.1meg
setplot noise1
let in = onoise_spectrum[1] * 1e12
set in_lo = "$&in"

* inp at 0.85 V
alterparam vin = 0.85
reset
op
let isink = -i(Vhold) * 1e6
echo "sink at 0.85 V: $&isink uA"
noise v(sense) Vhold lin 3 4.9meg 5.1meg
setplot noise3
let in = onoise_spectrum[1] * 1e12
set in_hi = "$&in"

let lo = $in_lo
let hi = $in_hi
let in_pa = lo
if hi > lo
  let in_pa = hi
end
echo "in_pa = $&in_pa"
echo "in_pa_lo = $in_lo"
echo "in_pa_hi = $in_hi"
.endc
.end
