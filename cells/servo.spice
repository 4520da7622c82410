.subckt servo outp outn vctl vsink inp inn vres clamp vbp pd avdd dvdd vss

* ERROR AMPLIFIER
XMT tail vbp avdd avdd sg13_hv_pmos w=3u l=2u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u    ; 3 uA from vbp
XRD1 tail src1 vss rppd w=0.5u l=236u b=0    ; 120k each side, so gm_err follows rppd
XRD2 tail src2 vss rppd w=0.5u l=236u b=0    ; as XRD1
XM1 mir outp src1 src1 sg13_hv_pmos w=24u l=2u ng=2 ad=5p as=5p pd=28u ps=28u    ; weak inversion, 1/gm well below Rd
XM2 vctl outn src2 src2 sg13_hv_pmos w=24u l=2u ng=2 ad=5p as=5p pd=28u ps=28u    ; as XM1

* CASCODED MIRROR
* The integrator needs a few hundred megohms on vctl, which a plain mirror does not give.
XMB1 casc vbp avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; 0.5 uA
XMCB casc casc vss vss sg13_hv_nmos w=1u l=8u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; dense diode, leaves 0.2 V on the mirror
XM3C mir casc mird vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u    ; cascode, raises the output resistance on vctl
XM4C vctl casc outd vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u    ; as XM3C
XM3 mird mir vss vss sg13_hv_nmos w=8u l=8u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; large, its mismatch sets most of the offset
XM4 outd mir vss vss sg13_hv_nmos w=8u l=8u ng=1 ad=3.2p as=3.2p pd=17.6u ps=17.6u    ; as XM3

* INTEGRATOR
XCI vctl vss cap_cmim w=9.4u l=9.4u    ; sets gm_err/(2 pi C) near 6.5 MHz with the vctl parasitics

* SINK
XMS inp vsink vres vss sg13_hv_nmos w=5u l=1u ng=1 ad=2p as=2p pd=10.8u ps=10.8u    ; narrow, so that less of the input swing reaches vctl through its overlap, vdsat near 0.12 V at 1.3 uA
XMSD inn vss vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=2p as=2p pd=10.8u ps=10.8u    ; held-off copy of XMS, gives inn the same drain load
XRS vres vss vss rppd w=0.5u l=392u b=0    ; Rs = 200k

* CLAMP REFERENCE
* The stack is one sink Vgs plus one follower Vgs at low density. The starved follower needs
* about 0.3 V more at its clamp current, so it holds vctl where the sink is off and leaks only
* picoamperes onto vctl in normal use (a nanoampere there would cost 20 dB of loop gain).
XMB2 stack vbp avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; 0.5 uA
XMR2 stack stack rep vss sg13_hv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=44u ps=44u    ; follower replica at 1600x its W/L
XMR1 rep rep vss vss sg13_hv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=44u ps=44u    ; sink replica at 8x its width
XMF sense stack vctl vss sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; starved follower, off by 0.3 V in normal use

* CLAMP FLAG
XMP1 sense sense avdd avdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; mirrors the follower current to the flag
XMP2 caught sense avdd avdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; as XMP1
XMN5 caught rep vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; 25 nA trip level

* LEVEL TO DVDD
* Thick-oxide inverters on dvdd take the avdd-level flag on their gates.
XMI1P caughtb caught dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; wide, the hv pMOS is weak at 1.08 V
XMI1N caughtb caught vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u    ; skewed inverter, its hv gate takes the avdd-level flag
XMI2P clamp caughtb dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u    ; small logic on dvdd
XMI2N clamp caughtb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; small logic on dvdd

* POWER-DOWN
* vctl is emptied to turn the sink off, and caught is held low for the dvdd inverters.
XMZC vctl pd vss vss sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u    ; narrowest, adds under 0.5 fF to vctl and leaks femtoamperes
XMZF caught pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u    ; smallest, caught carries only 25 nA

.ends
