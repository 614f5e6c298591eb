* three fingers of one NMOS, the second drawn the other way round
.subckt pair a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.45u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=7p pd=14u as=11p ps=22u
+ w=3u l=0.45u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X5 a g b vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
C1 a vss 1.5e-15
.ends pair
