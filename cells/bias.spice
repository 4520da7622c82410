.subckt bias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd vss
* Feed current of the vocm replica, one um of feed width per uA. The replica has one 4u finger,
* narrower than the 10u fingers of M5, so it runs above M5's density to reach the same vgs at tt.
* Retune this value alone when M5 changes.
.param replica_current=8.4u

* REFERENCE
XMref ref ref avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; 10 uA, 1 uA/um at l=2u
XRvbp ref vbp vss rppd w=0.5e-6 l=392e-6 b=0        ; 200k, with Cvbp a 0.8 MHz pole on the reference noise, drawn as 14 segments of 28 um like Rs
XCvbp avdd vbp cap_cmim w=26e-6 l=26e-6               ; 1 pF to avdd so vsg holds through supply steps

* NMOS MIRROR
* XMpn has no vbpc cascode on purpose. The vbpc sink hangs from nref, so a cascode here would
* give the pair of branches a state with no current.
XMpn ncas vbp avdd avdd sg13_hv_pmos w=1.92u l=2u ng=1 ad=0.65p as=0.65p pd=4.52u ps=4.52u  ; 2 uA, narrow-width gain trimmed out
XMncas ncas ncas nref vss sg13_hv_nmos w=4u l=4u ng=4 ad=0.68p as=0.85p pd=5.36u ps=6.7u  ; cascode gate, one vgs above nref
XMnref nref nref vss vss sg13_hv_nmos w=4u l=4u ng=4 ad=0.68p as=0.85p pd=5.36u ps=6.7u  ; 0.5 uA a finger

* CASCODE GATE
* The diode matches the reference density, so vbpc sits 0.6 V (1 uA in 600k) below vbp. The
* l=0.5u cascode has its body on avdd, so its vsg is near that of the l=2u source and the source
* keeps about 0.65 V.
XMcd cd cd avdd avdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; vbp replica at 1 uA
XRc cd vbpc vss rppd w=0.5e-6 l=1176e-6 b=0          ; 600k, drawn as 42 segments of 28 um like Rs
XMcnc vbpc ncas cn1 vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u  ; holds XMcn at the diode's vds
XMcn cn1 nref vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u  ; 1 uA

* VOCM REPLICA
XMvp vp1 vbp avdd avdd sg13_hv_pmos w={replica_current} l=2u ng=1 ad={0.34e-6*replica_current} as={0.34e-6*replica_current} pd={2*replica_current+0.68e-6} ps={2*replica_current+0.68e-6}  ; 8.4 uA
XMvpc vocm vbpc vp1 avdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; keeps the feed off the avdd swing
XMvn vocm vocm vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; M5 replica, l as M5

* WINDOW LIMITS
* Ten 0.1 uA fingers on the diode, three and thirteen on the outputs, so the 0.3 and 1.3 uA ratios
* do not depend on narrow-width effects.
XMwnc wd ncas wn1 vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u  ; cascode, removes 4% of channel-length error
XMwn wn1 nref vss vss sg13_hv_nmos w=2u l=4u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u  ; 1 uA
XMwd wd wd avdd avdd sg13_hv_pmos w=10u l=4u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.08u  ; 0.1 uA a finger
XMlo lo1 wd avdd avdd sg13_hv_pmos w=3u l=4u ng=3 ad=0.68p as=0.68p pd=5.36u ps=5.36u  ; 0.3 uA
XMloc vlo vbpc lo1 avdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; brings XMlo near the diode's vsd
XRlo vlo vss vss rppd w=0.5e-6 l=392e-6 b=0           ; Rs replica, 200k, drawn as 14 segments of 28 um like Rs
XMhi hi1 wd avdd avdd sg13_hv_pmos w=13u l=4u ng=13 ad=2.21p as=2.38p pd=17.42u ps=18.76u  ; 1.3 uA, keeps the data's filtered ripple on a 1 uA residual over 3 sigma below the trip point
XMhic vhi vbpc hi1 avdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as XMloc
XRhi vhi vss vss rppd w=0.5e-6 l=392e-6 b=0           ; Rs replica, 200k, drawn as 14 segments of 28 um like Rs

* SUPPLY DETECTOR
* Two pMOS diodes and the threshold of XMdet: det falls once avdd passes 2.1 to 2.5 V.
XMs1 s1 s1 avdd avdd sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; wide, vsg near threshold
XMs2 s2 s2 s1 avdd sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; as XMs1
XMsn s2 nref vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.5 uA
XMdet det s2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; outruns XMdu just above threshold
XMdu det vbp avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; about 0.2 uA pull-up

* READY DELAY
* A small current charges Ct once the supply is good. XMfb latches t high so the slow ramp
* crosses the inverter only once.
XMrst t det vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; overrides XMfb
XMchg t vbp avdd avdd sg13_hv_pmos w=0.3u l=8u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; about 0.1 uA
XCt t vss cap_cmim w=17.3e-6 l=17.3e-6               ; 0.45 pF, ready 7 to 10 us after en rises
XMfb t u avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; weak latch
XMi1p u t avdd avdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long, limits crowbar current
XMi1n u t vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; as XMi1p
XMi2p rav u avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small logic
XMi2n rav u vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small logic

* READY RESTART
XMtd t sleep vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; empties Ct in a few ns, overrides XMfb

* READY OUTPUT
* The first inverter is hv because its gate sees avdd. With avdd low it holds ready low.
XMl1p nr rav dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; on at 1.08 V of vsg
XMl1n nr rav vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; minimum length
Xready ready nr dvdd vss sg13g2_inv_1    ; kit inverter, drives the controller input buffer

* LEVEL CONVERTER
* en low or absent lets the weak pMOS pull ratio high. Its current flows only while the
* receiver runs.
XMep ratio vss avdd avdd sg13_hv_pmos w=0.3u l=40u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; always on, 0.5 to 1.1 uA, so en wins at a low overdrive
XMen ratio en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; many times XMep at en = 1.08 V
XMe1p awake ratio avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small logic
XMe1n awake ratio vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small logic
XMe2p sleep awake avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small logic
XMe2n sleep awake vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small logic

* POWER-DOWN GATE
* pd = NOR(awake, rav) powers the other blocks down only once t has fallen and releases them
* as soon as awake rises. The weak pMOS stack keeps pd low until rav is close to vss.
XMg1p gs awake avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak, needs rav well below the threshold of XMg2n
XMg2p pd rav gs avdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; as XMg1p
XMg1n pd awake vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; releases at once
XMg2n pd rav vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as XMg1n

* POWER-DOWN SWITCHES
* The bias block follows the raw power-down. Gating it by pd too would close a loop through vbp,
* XMchg and t that stalls the operating-point search. The pull-ups are weak, so a runt of awake
* barely moves vbp. XMsw is an nMOS on awake so that the reference conducts as early in the
* avdd ramp as XMref alone, which the supply detector relies on.
XMsw ref awake ibias vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; about 0.1 V at 10 uA
XMuv vbp awake avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; a few uA, lifts vbp in about 1 us
XMuc vbpc awake avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; as XMuv
XMdn nref sleep vss vss sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; holds the idle diode node
.ends
