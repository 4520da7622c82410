tia_loads tail current
Vavdd avdd 0 {vdd}

* BIAS
* A pMOS diode at the tail's current density over a cascode diode, as the bias block feeds them
XMBP vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u        ; 10 uA at the tail's 1 uA/um
XMBC vbpc vbpc vbp avdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u     ; cascode diode, same density
Ibp vbpc 0 10u

* HELD PORTS
* Near the operating point at every corner, which puts tail at 1.34 to 1.59 V and d1p, d1n
* and the outputs at 0.68 to 0.81 V.
Vtail tail 0 1.45
Vd1p d1p 0 0.75
Vd1n d1n 0 0.75
Voutp outp 0 0.75
Voutn outn 0 0.75
Vcmfb vcmfb 0 1.0
Vpd pd 0 0

Xdut outp outn d1p d1n tail vcmfb vbp vbpc pd avdd 0 tia_loads

.options reltol=1e-4 method=gear
.control
set num_threads=1
op
let tail_ua = 1e6 * i(vtail)
echo "tail_ua = $&tail_ua"
.endc
.end
