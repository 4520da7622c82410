rppd thermal noise in .noise against an ideal resistor of the same value

* RESISTORS
* Rf2 geometry at the input common mode above the substrate, with no DC across it.
* One copy gives the value, the other the noise at its open end.
Vcm cm 0 {0.22*vdd}
XRM m cm 0 rppd w=1u l=85.4u b=0
Vm m cm dc 0 ac 1
XRP kit cm 0 rppd w=1u l=85.4u b=0
Ikit cm kit dc 0 ac 1
Rideal ideal cm 22k
Iideal cm ideal dc 0 ac 1

.options sparse
.control
set num_threads=1
ac lin 1 5e6 5e6
let rkit = 1/abs(i(vm))
alter rideal = rkit
noise v(kit) ikit lin 1 5e6 5e6
setplot noise1
let vkit = onoise_spectrum
noise v(ideal) iideal lin 1 5e6 5e6
setplot noise2
let vref = onoise_spectrum
let ikit = 1e12*noise1.vkit/ac1.rkit
let error = 100*(noise1.vkit/vref - 1)
let rk = ac1.rkit/1e3
echo "rppd_kohm = $&rk"
echo "rppd_noise_pa = $&ikit"
echo "rppd_noise_error_pct = $&error"
.endc
.end
