.subckt window vres vlo vhi up dn vbp pd avdd dvdd vss

* RESIDUAL FILTER
XRF vres filt vss rhigh w=0.5u l=284.4u b=0    ; 0.84 Meg at tt, so tau with Rs stays under the 2.04 us that 2% settling in the 8 us dwell allows (1.93 us at slow_cold, extracted)
XCF filt vss cap_cmim w=25.8u l=25.8u    ; 1 pF

* UP COMPARATOR
* The threshold goes on the diode side, so up follows the filtered residual with no inversion.
XMUT uptail vbp avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; 2 uA
XMUA upmir vhi uptail avdd sg13_hv_pmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; pMOS pair, inputs near ground, bulk on avdd for drain headroom
XMUB upone filt uptail avdd sg13_hv_pmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XMUA
XMUM upmir upmir vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; mirror W/L of 2, keeps the pair out of triode
XMUN upone upmir vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XMUM
XMUS uptwo upone vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u    ; twice the mirror W/L, pulls down at balance, small gate for speed
XMUL uptwo vbp avdd avdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; 1 uA

* DN COMPARATOR
XMDT dntail vbp avdd avdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; 2 uA
XMDA dnmir filt dntail avdd sg13_hv_pmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XMUA
XMDB dnone vlo dntail avdd sg13_hv_pmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XMUA
XMDM dnmir dnmir vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XMUM
XMDN dnone dnmir vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XMUM
XMDS dntwo dnone vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u    ; as XMUS
XMDL dntwo vbp avdd avdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; 1 uA

* LEVEL TO DVDD
* Thick-oxide inverters on dvdd take the avdd-level swing on their gates.
XMU1P upb uptwo dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; skewed inverter, its hv gate takes the avdd-level output
XMU1N upb uptwo vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; skewed inverter, its hv gate takes the avdd-level output
XMU2P up upb dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; drives a kit buffer
XMU2N up upb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; drives a kit buffer
XMD1P dnb dntwo dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; as XMU1P
XMD1N dnb dntwo vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; as XMU1N
XMD2P dn dnb dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; as XMU2P
XMD2N dn dnb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; as XMU2N

* POWER-DOWN
* The comparator outputs float once vbp is off and are held low for the dvdd inverters.
XMUZ uptwo pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; smallest, only holds an idle node
XMDZ dntwo pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; as XMUZ

.ends
