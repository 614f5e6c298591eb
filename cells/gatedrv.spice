.subckt gatedrv in out vdd vss

* TAPERED CHAIN
* The last stage is sized for the 19 pF PMOS switch gate. PMOS are 2.5 times
* the NMOS for about equal edges.
XP1 mid1 in vdd vdd sg13_hv_pmos w=14u l=0.4u ng=2
XN1 mid1 in vss vss sg13_hv_nmos w=5.5u l=0.45u ng=1
XP2 mid2 mid1 vdd vdd sg13_hv_pmos w=56u l=0.4u ng=6
XN2 mid2 mid1 vss vss sg13_hv_nmos w=22u l=0.45u ng=2
XP3 mid3 mid2 vdd vdd sg13_hv_pmos w=225u l=0.4u ng=22
XN3 mid3 mid2 vss vss sg13_hv_nmos w=90u l=0.45u ng=9
XP4 out mid3 vdd vdd sg13_hv_pmos w=900u l=0.4u ng=90
XN4 out mid3 vss vss sg13_hv_nmos w=360u l=0.45u ng=36
.ends gatedrv
