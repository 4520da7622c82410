.subckt tia_loads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd vss

* TAIL
XMT tailc vbp avdd avdd sg13_hv_pmos w=150u l=2u ng=15 ad=30p as=30p pd=166u ps=166u     ; 150 uA at 1 uA/um
XMTC tail vbpc tailc avdd sg13_hv_pmos w=150u l=0.5u ng=15 ad=30p as=30p pd=166u ps=166u ; cascode, same density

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

* SECOND-STAGE LOADS
XM6P c6p vbp avdd avdd sg13_hv_pmos w=35u l=2u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; 35 uA
XM6N c6n vbp avdd avdd sg13_hv_pmos w=35u l=2u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; as XM6P
XM6PC outp vbpc c6p avdd sg13_hv_pmos w=35u l=0.5u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; cascode, same density as XM6P
XM6NC outn vbpc c6n avdd sg13_hv_pmos w=35u l=0.5u ng=4 ad=6.65p as=9.28p pd=36.5u ps=54.6u    ; as XM6PC

* POWER-DOWN
* The second stages lose their gate drive and the outputs rest at vss through Rf1.
XMZP d1p pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; smallest, only holds an idle node
XMZN d1n pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; as XMZP

.ends tia_loads
