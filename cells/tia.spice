.subckt tia inp inn outp outn fbp fbn vcmfb vbp vbpc avdd vss

* TAIL
XMT tailc vbp avdd avdd sg13_hv_pmos w=150u l=2u ng=15 ad=30p as=30p pd=166u ps=166u     ; 150 uA at 1 uA/um
XMTC tail vbpc tailc avdd sg13_hv_pmos w=150u l=0.5u ng=15 ad=30p as=30p pd=166u ps=166u ; cascode, same density

* INPUT PAIR
* Four repeated units a side for a common-centroid array. The well sits on the
* tail node to drop the body effect, which buys headroom at slow_cold.
XM1A d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u   ; gm1 0.9 to 1.1 mS a side at 75 uA
XM1B d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM1C d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM1D d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2A d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2B d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2C d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2D d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A

* FIRST-STAGE LOADS
* Two thirds of each load is mirrored from a local 5 uA reference, the rest
* follows vcmfb. Both run at about 0.35 V overdrive so that their gm, and
* their noise, stays near a third of gm1 while they still saturate at vgs5.
XMR gfix vbp avdd avdd sg13_hv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u      ; 5 uA reference
XMRC gfixd vbpc gfix avdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u    ; cascode of XMR, as the tail
XM3R gfixd gfixd vss vss sg13_hv_nmos w=1.6u l=3u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; tenth of XM3P
XM3P d1p gfixd vss vss sg13_hv_nmos w=16u l=3u ng=10 ad=3.04p as=3.52p pd=19.8u ps=23.6u   ; 50 uA, fingers as wide as XM3R
XM3N d1n gfixd vss vss sg13_hv_nmos w=16u l=3u ng=10 ad=3.04p as=3.52p pd=19.8u ps=23.6u    ; as XM3P
XM4P d1p vcmfb vss vss sg13_hv_nmos w=10u l=3u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u      ; 25 uA trimmed by cmfb
XM4N d1n vcmfb vss vss sg13_hv_nmos w=10u l=3u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u    ; as XM4P

* SECOND STAGES
* bias replicates XM5P for vocm, so keep the two in step
XM5P outp d1p vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u     ; gm5 above 0.4 mS at 35 uA
XM5N outn d1n vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u    ; as XM5P
XM6P c6p vbp avdd avdd sg13_hv_pmos w=35u l=2u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; 35 uA
XM6N c6n vbp avdd avdd sg13_hv_pmos w=35u l=2u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; as XM6P
XM6PC outp vbpc c6p avdd sg13_hv_pmos w=35u l=0.5u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; cascode, same density as XM6P
XM6NC outn vbpc c6n avdd sg13_hv_pmos w=35u l=0.5u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; as XM6PC

* LOCAL FEEDBACK
XRF1P outp d1p vss rppd w=1u l=85.4u b=0     ; 22 kOhm, same geometry as Rf2
XRF1N outn d1n vss rppd w=1u l=85.4u b=0    ; as XRF1P
XCF1P outp d1p cap_cmim w=3.6u l=3.6u        ; 20 fF, sets Q of the output pole pair
XCF1N outn d1n cap_cmim w=3.6u l=3.6u    ; as XCF1P

* OVERALL FEEDBACK
XRF2P inp fbn vss rppd w=1u l=85.4u b=0      ; 22 kOhm
XRF2N inn fbp vss rppd w=1u l=85.4u b=0    ; as XRF2P
XCF2P inp fbn cap_cmim w=5.2u l=5.2u         ; 40 fF
XCF2N inn fbp cap_cmim w=5.2u l=5.2u    ; as XCF2P

* WIRE LOADS
Cwinp inp vss 20f
Cwinn inn vss 20f
Cwd1p d1p vss 10f
Cwd1n d1n vss 10f
Cwoutp outp vss 15f
Cwoutn outn vss 15f
Cwtail tail vss 10f

.ends tia
