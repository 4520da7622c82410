offload input balance, capacitance of inp and inn at code 0

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
XMbias vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Ibias vbp 0 10u

* POWER-DOWN
* released, as the bias block drives it while the receiver runs
Vrelease release 0 0
Rrelease release pd 1k

* INPUTS
* Each held at 0.7 V by its own source, which carries the AC stimulus in its own run.
.param ac_inp=1 ac_inn=0
Vinp inp 0 dc 0.7 ac {ac_inp}
Vinn inn 0 dc 0.7 ac {ac_inn}

* LINE DRIVERS
* Kit buffers on dvdd with their inputs low through 1k, so every line is at 0 V (code 0).
Vcode code 0 0
Rc1 code a1 1k
Xbuf1 t1 a1 dvdd 0 sg13g2_buf_1
Rc2 code a2 1k
Xbuf2 t2 a2 dvdd 0 sg13g2_buf_1
Rc3 code a3 1k
Xbuf3 t3 a3 dvdd 0 sg13g2_buf_1
Rc4 code a4 1k
Xbuf4 t4 a4 dvdd 0 sg13g2_buf_1
Rc5 code a5 1k
Xbuf5 t5 a5 dvdd 0 sg13g2_buf_1
Rc6 code a6 1k
Xbuf6 t6 a6 dvdd 0 sg13g2_buf_1
Rc7 code a7 1k
Xbuf7 t7 a7 dvdd 0 sg13g2_buf_1
Rc8 code a8 1k
Xbuf8 t8 a8 dvdd 0 sg13g2_buf_1
Rc9 code a9 1k
Xbuf9 t9 a9 dvdd 0 sg13g2_buf_1
Rc10 code a10 1k
Xbuf10 t10 a10 dvdd 0 sg13g2_buf_1
Rc11 code a11 1k
Xbuf11 t11 a11 dvdd 0 sg13g2_buf_1
Rc12 code a12 1k
Xbuf12 t12 a12 dvdd 0 sg13g2_buf_1
Rc13 code a13 1k
Xbuf13 t13 a13 dvdd 0 sg13g2_buf_1
Rc14 code a14 1k
Xbuf14 t14 a14 dvdd 0 sg13g2_buf_1
Rc15 code a15 1k
Xbuf15 t15 a15 dvdd 0 sg13g2_buf_1

XDUT inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd 0 offload

.options reltol=1e-4 method=gear
.control
set num_threads=1
save vinp#branch vinn#branch

* inp driven
alterparam ac_inp = 1
alterparam ac_inn = 0
reset
ac dec 20 50k 10meg
let c_inp = -imag(vinp#branch) / (2 * pi * frequency) * 1e15
meas ac inp_ff find c_inp at=1meg
meas ac inp_ff_100k find c_inp at=100k
meas ac inp_ff_5meg find c_inp at=5meg
echo "inp_ff = $&inp_ff"
echo "inp_ff_100k = $&inp_ff_100k"
echo "inp_ff_5meg = $&inp_ff_5meg"
set inp_value = "$&inp_ff"

* inn driven
alterparam ac_inp = 0
alterparam ac_inn = 1
reset
ac dec 20 50k 10meg
let c_inn = -imag(vinn#branch) / (2 * pi * frequency) * 1e15
meas ac inn_ff find c_inn at=1meg
meas ac inn_ff_100k find c_inn at=100k
meas ac inn_ff_5meg find c_inn at=5meg
echo "inn_ff = $&inn_ff"
echo "inn_ff_100k = $&inn_ff_100k"
echo "inn_ff_5meg = $&inn_ff_5meg"

let balance_ff = $inp_value - inn_ff
echo "balance_ff = $&balance_ff"
.endc
.end
