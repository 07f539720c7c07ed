* pair, extracted by Magic
.subckt pair in out bias vdd vss
X0 out in tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 tail in out vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=1u pre_layout=0
X2 tail bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=2u pre_layout=0
X3 tail bias vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X4 xload_mid vdd out vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
Cw0 out vss 1.5e-15
.ends pair
