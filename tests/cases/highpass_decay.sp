first-order high-pass of known time constant for the decay measurement
* tau = 22 kOhm x 18.18 pF = 400 ns, so the measured low cut-off must be 0.3979 MHz
Vstep in 0 pwl(0 2m 10u 2m 10.005u 0)
Chp in out 18.1818p
Rhp out 0 22k
Vmark marker 0 pwl(0 1 10u 1 10.005u 0)
Vcode code 0 3
.control
set num_threads=1
tran 2n 16u
wrdata cutoff.dat v(out) v(marker) v(code)
.endc
.end
