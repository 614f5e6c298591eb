* the NMOS of fingers_good.spice as two instances, 4 um and 3 um
.subckt pair a b g vss
XNA a g b vss sg13_hv_nmos w=4u l=0.45u ng=2
XNB b g a vss sg13_hv_nmos w=3u l=0.45u ng=1
.ends pair
