* the same NMOS with the flipped finger first
.subckt pair a b g vss
X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.45u pre_layout=0
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=7p pd=14u as=11p ps=22u w=3u l=0.45u pre_layout=0
.ends pair
