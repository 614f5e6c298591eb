* the NMOS of fingers_good.spice as one instance
.subckt pair a b g vss
XN a g b vss sg13_hv_nmos w=7u l=0.45u ng=3      ; three fingers
XL a g b vss sg13_hv_nmos w=2u l=2u ng=1
XP a g b vss sg13_hv_pmos w=2u l=0.45u ng=1
.ends pair
