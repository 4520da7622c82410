first-order high-pass of known time constant driven by an upward step
* tau = 22 kOhm x 11.364 pF = 250 ns, so the measured low cut-off must be 0.6366 MHz
Vstep in 0 pwl(0 0 10u 0 10.005u 2m)
Chp in out 11.3636p
Rhp out 0 22k
Vmark marker 0 pwl(0 1 10u 1 10.005u 0)
Vcode code 0 3
.control
set num_threads=1
tran 2n 16u
wrdata cutoff.dat v(out) v(marker) v(code)
.endc
.end
