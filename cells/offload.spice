.subckt offload inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd vss

* REFERENCE
* Four unit copies make the 2 uA diode, each with its own switch so that one mismatch draw is
* not shared. The switch gates sit on avdd because the block has no dvdd. The switches are wide
* enough to drop about 1 mV even at dvdd = 1.08 V, so the gate difference moves a unit by under
* 0.5%.
XMfeed g0 vbp avdd avdd sg13_hv_pmos w=1.92u l=2u ng=1 ad=0.65p as=0.65p pd=4.52u ps=4.52u  ; 2 uA, narrow-width trim as in bias
XMr1 g0 g0 r1 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy
XMrs1 r1 avdd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; switch copy
XMr2 g0 g0 r2 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMr1
XMrs2 r2 avdd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMrs1
XMr3 g0 g0 r3 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMr1
XMrs3 r3 avdd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMrs1
XMr4 g0 g0 r4 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMr1
XMrs4 r4 avdd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMrs1

* GATE LINE FILTER
* 250k and 4 pF put the pole near 160 kHz, so the reference noise is 30 times down at 5 MHz.
* A unit turning on takes its channel charge from the line. The large capacitor keeps that kick
* near 1.4 mV, and the modest resistor lets it recover in about 1 us, well inside a dwell.
XRf g0 g vss rhigh w=0.5e-6 l=77e-6 b=0              ; 250k, carries no DC
XCf g vss cap_cmim w=52e-6 l=52e-6                    ; 4 pF

* POWER-DOWN
* The line is emptied while the thermometer lines keep the code. The units carry the code's
* current again once the feed has recharged the line, about 12 us after pd falls.
XMZ g0 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; empties 4 pF through Rf in a few us

* UNIT SINKS
* 0.5 uA each, w=1u l=10u, about 0.3 V of saturation voltage and gm/I near 5.6 for the noise
* share. The switch is in the source so the dvdd edge reaches inp only through the unit.
XMu1 inp g s1 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 10 um2, about 1.8% sigma
XMs1 s1 t1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; about 1 mV at dvdd = 1.08 V
XMu2 inp g s2 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs2 s2 t2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu3 inp g s3 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs3 s3 t3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu4 inp g s4 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs4 s4 t4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu5 inp g s5 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs5 s5 t5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu6 inp g s6 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs6 s6 t6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu7 inp g s7 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs7 s7 t7 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu8 inp g s8 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs8 s8 t8 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu9 inp g s9 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs9 s9 t9 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu10 inp g s10 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs10 s10 t10 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu11 inp g s11 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs11 s11 t11 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu12 inp g s12 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs12 s12 t12 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu13 inp g s13 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs13 s13 t13 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu14 inp g s14 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs14 s14 t14 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMu15 inp g s15 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMs15 s15 t15 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1

* DUMMY ON INN
XMd1 inn g d1 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as XMu1
XMds1 d1 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as XMs1, held off
XMd2 inn g d2 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds2 d2 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd3 inn g d3 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds3 d3 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd4 inn g d4 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds4 d4 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd5 inn g d5 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds5 d5 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd6 inn g d6 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds6 d6 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd7 inn g d7 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds7 d7 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd8 inn g d8 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds8 d8 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd9 inn g d9 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds9 d9 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd10 inn g d10 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds10 d10 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd11 inn g d11 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds11 d11 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd12 inn g d12 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds12 d12 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd13 inn g d13 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds13 d13 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd14 inn g d14 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds14 d14 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
XMd15 inn g d15 vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMu1
XMds15 d15 vss vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as XMs1
.ends
