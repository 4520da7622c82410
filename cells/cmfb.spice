.subckt cmfb outp outn vocm vcmfb vbp avdd vss

* SENSE
* The capacitors bypass the sense resistors, so the gate capacitance of XMB
* adds no pole to the common-mode loop.
XRSP outp cm vss rppd w=0.5u l=393u b=0    ; 200 kOhm
XRSN outn cm vss rppd w=0.5u l=393u b=0    ; as XRSP
XCSP outp cm cap_cmim w=4.4u l=4.4u        ; 30 fF
XCSN outn cm cap_cmim w=4.4u l=4.4u    ; as XCSP

* AMPLIFIER
* Split tails with XRD between the sources cut the pair's gm without costing
* headroom, so the loop crosses near 10 MHz with a small Cc.
XMTA sa vbp avdd avdd sg13_hv_pmos w=7.5u l=2u ng=1 ad=2.55p as=2.55p pd=15.7u ps=15.7u   ; 7.5 uA
XMTB sb vbp avdd avdd sg13_hv_pmos w=7.5u l=2u ng=1 ad=2.55p as=2.55p pd=15.7u ps=15.7u    ; as XMTA
XRD sa sb vss rppd w=0.5u l=196u b=0       ; 100 kOhm
XMA ref vocm sa sa sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u    ; l=1u for matching at a low gm
XMB vcmfb cm sb sb sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u    ; as XMA
XMDA ref ref vss vss sg13_hv_nmos w=3u l=3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u    ; long, strong inversion for mirror accuracy
XMDB vcmfb ref vss vss sg13_hv_nmos w=3u l=3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u    ; mirror of XMDA, output to the load gates
XCC vcmfb vss cap_cmim w=11.5u l=11.5u     ; 0.2 pF, dominant pole

.ends cmfb
