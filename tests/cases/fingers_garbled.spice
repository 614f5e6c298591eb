* a width that is no number
.subckt pair a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2x l=0.45u pre_layout=0
.ends pair
