* cell, extracted by Magic
.subckt cell a b c vdd vss
X0 a g vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=2p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X3 b g vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X4 a g vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=2u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X6 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X7 c g vdd vdd sg13_hv_pmos ad=1p pd=4u
+ as=1p ps=4u w=3u l=1u pre_layout=0
X8 a net_1 vss rppd l=20u w=0.5u
X9 net_1 b vss rppd l=20u w=0.5u
C0 a vss 1.5f
C1 a b 0.2f
.ends
