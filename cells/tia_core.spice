.subckt tia_core inp inn outp outn fbp fbn d1p d1n tail vss

* INPUT PAIR
* Four units a side, placed ABBA over BAAB. The well sits on the tail node to drop the body
* effect, which buys headroom at slow_cold.
XM1A d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u   ; gm1 0.9 to 1.1 mS a side at 75 uA
XM1B d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM1C d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM1D d1p inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2A d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2B d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2C d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A
XM2D d1n inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u    ; as XM1A

* SECOND STAGES
* bias replicates XM5P for vocm, so keep the two in step
XM5P outp d1p vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u     ; gm5 above 0.4 mS at 35 uA
XM5N outn d1n vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u    ; as XM5P

* LOCAL FEEDBACK
* Each 22 kOhm resistor is four equal segments, interleaved with the other three in layout.
XRF1PA outp rf1p1 vss rppd w=1u l=21.15u b=0    ; 5.5 kOhm, four in series give 22 kOhm
XRF1PB rf1p1 rf1p2 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF1PC rf1p2 rf1p3 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF1PD rf1p3 d1p vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF1NA outn rf1n1 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF1NB rf1n1 rf1n2 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF1NC rf1n2 rf1n3 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF1ND rf1n3 d1n vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XCF1P outp d1p cap_cmim w=3.6u l=3.6u        ; 20 fF, sets Q of the output pole pair
XCF1N outn d1n cap_cmim w=3.6u l=3.6u    ; as XCF1P

* OVERALL FEEDBACK
XRF2PA inp rf2p1 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2PB rf2p1 rf2p2 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2PC rf2p2 rf2p3 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2PD rf2p3 fbn vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2NA inn rf2n1 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2NB rf2n1 rf2n2 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2NC rf2n2 rf2n3 vss rppd w=1u l=21.15u b=0    ; as XRF1PA
XRF2ND rf2n3 fbp vss rppd w=1u l=21.15u b=0    ; as XRF1PA
* Cf2 is two units of Cf1 in parallel, so the six capacitors form one common-centroid array.
XCF2PA inp fbn cap_cmim w=3.6u l=3.6u    ; 20 fF, two give 40 fF
XCF2PB inp fbn cap_cmim w=3.6u l=3.6u    ; as XCF2PA
XCF2NA inn fbp cap_cmim w=3.6u l=3.6u    ; as XCF2PA
XCF2NB inn fbp cap_cmim w=3.6u l=3.6u    ; as XCF2PA

.ends tia_core
