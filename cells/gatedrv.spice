.subckt gatedrv in out vdd vss

* TAPERED CHAIN
* Three inverting stages with a taper of about 4.3, so the dead-time logic hands
* each driver an inverted request. PMOS are 2.5 times the NMOS except in the last
* stage.
XP1 mid1 in vdd vdd sg13_hv_pmos w=50u l=0.4u ng=5
XN1 mid1 in vss vss sg13_hv_nmos w=20u l=0.45u ng=2
XP2 mid2 mid1 vdd vdd sg13_hv_pmos w=210u l=0.4u ng=21
XN2 mid2 mid1 vss vss sg13_hv_nmos w=84u l=0.45u ng=8
XP3 out mid2 vdd vdd sg13_hv_pmos w=900u l=0.4u ng=90  ; 19 pF PMOS switch gate off in 0.5 ns at tt
XN3 out mid2 vss vss sg13_hv_nmos w=250u l=0.45u ng=25 ; slower hard SW edge, 0.79 ns gate edge at ss_hot
.ends gatedrv
