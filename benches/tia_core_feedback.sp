tia_core overall feedback admittance
* Every port is held near its operating voltage by a source, because the figure is a two-port
* admittance and needs the other ports at AC ground. One far end of Rf2 carries the drive, so the
* current in the input's source is the admittance of Rf2, Cf2 and the wiring that joins the two
* nets. Its imaginary part gives the capacitance that sets the closed-loop pole.
Vinp inp 0 0.75
Vinn inn 0 0.75
Vfbn fbn 0 dc 0.75 ac 1
Vfbp fbp 0 dc 0.75 ac 0
Voutp outp 0 0.75
Voutn outn 0 0.75
Vd1p d1p 0 0.75
Vd1n d1n 0 0.75
Vtail tail 0 {vdd / 2}

Xdut inp inn outp outn fbp fbn d1p d1n tail 0 tia_core

.options reltol=1e-4 method=gear
.control
set num_threads=1
ac lin 1 10meg 10meg
let yp = i(vinp)
alter vfbn ac = 0
alter vfbp ac = 1
ac lin 1 10meg 10meg
let yn = i(vinn)
let omega = 2 * pi * 10e6
let cf2p_ff = imag(ac1.yp) / omega * 1e15
let cf2n_ff = imag(yn) / omega * 1e15
let rf2p_kohm = 1 / real(ac1.yp) / 1e3
let rf2n_kohm = 1 / real(yn) / 1e3
let cf2_ff = max(cf2p_ff, cf2n_ff)
echo "cf2p_ff = $&cf2p_ff"
echo "cf2n_ff = $&cf2n_ff"
echo "rf2p_kohm = $&rf2p_kohm"
echo "rf2n_kohm = $&rf2n_kohm"
echo "cf2_ff = $&cf2_ff"
.endc
.end
