bias block ready delay after en rises

* SUPPLIES
* avdd ramps from zero with en low, because an operating point taken powered down is not
* reliable at fast_cold.
Vavdd avdd 0 pwl(0 0 5u {vdd})
Vdvdd dvdd 0 {vddd}

.include benches/include/reference.inc

* ENABLE
* The host's output through 200 Ohm, rising with a 1 ns edge
Venable enable_source 0 pwl(0 0 20u 0 20.001u {vddd})
Renable enable_source en 200

XDUT ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias

* LOADS
* Tail source and cascode of the transimpedance stage into a diode in place of the pair,
* and the other blocks' gates on the reference lines
XMtail tail1 vbp avdd avdd sg13_hv_pmos w=150u l=2u ng=10 ad=25.5p as=30.6p pd=165u ps=198u
XMtailc tail vbpc tail1 avdd sg13_hv_pmos w=150u l=0.5u ng=10 ad=25.5p as=30.6p pd=165u ps=198u
XMpair tail tail 0 0 sg13_hv_nmos w=40u l=0.5u ng=4 ad=6.8p as=8.5p pd=43.4u ps=54.2u
XMvbp_gates avdd vbp avdd avdd sg13_hv_pmos w=100u l=2u ng=10 ad=17p as=20.4p pd=110u ps=132u
XMvbpc_gates avdd vbpc avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=8.5p pd=43.4u ps=54.2u
XMvocm_gates 0 vocm 0 0 sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=1.7p pd=9.36u ps=11.7u
XMvlo_gate avdd vlo avdd avdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMvhi_gate avdd vhi avdd avdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cvbp vbp 0 40f
Cvbpc vbpc 0 40f
* controller input buffer on ready
Xctl ctl ready dvdd 0 sg13g2_buf_1
* power-down switch gates of the loads, the servo, the window and the offload
XMzp 0 pd 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMzn 0 pd 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMzc 0 pd 0 0 sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
XMzf 0 pd 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
XMuz 0 pd 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMdz 0 pd 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMz 0 pd 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cpd pd 0 50f

* KLU, as in the receiver's transient benches
.option klu

.control
set num_threads=1
save v(en) v(ready) v(vlo) v(vhi) v(dvdd)
* steps of 20 ns at most: the delay is Ct charging over about 9 us
tran 20n 38u

meas tran supply find v(dvdd) at=19u
let half = supply / 2
meas tran enable_up when v(en)=$&half rise=1
meas tran ready_up when v(ready)=$&half rise=last
let ready_delay_us = (ready_up - enable_up) * 1e6

let n = length(time) - 1
let vlo_mv = v(vlo)[n] * 1e3
let vhi_mv = v(vhi)[n] * 1e3

echo "ready_delay_us = $&ready_delay_us"
echo "vlo_mv = $&vlo_mv"
echo "vhi_mv = $&vhi_mv"
.endc
.end
