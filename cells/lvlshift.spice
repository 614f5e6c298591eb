.subckt lvlshift in out outb valid validb vddl vdd vss

* INPUT INVERTER
XPI inb in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XNI inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* LATCH
* The pull-downs see only VDDL on their gates, so they are wide against
* minimum-width PMOS loads to win at ss_cold.
XNS setb in vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XNR rstb inb vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XPS setb rstb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
XPR rstb setb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1

* RESET WITHOUT VDDL
* Holds the latch low while VDDL is invalid, so it is already in the off state
* when valid rises and cannot pass a stale high.
XNC rstb validb vss vss sg13_hv_nmos w=1u l=0.45u ng=1             ; outdraws XPR with a full 3.3 V gate

* OUTPUT GATES
* out = not (setb or validb), outb = not (rstb and valid)
XPO1 outp validb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1             ; stacked pair at twice the width
XPO2 out setb outp vdd sg13_hv_pmos w=4u l=0.4u ng=1
XNO1 out setb vss vss sg13_hv_nmos w=1u l=0.45u ng=1               ; under 5 ns at ss_cold with 130 fF
XNO2 out validb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPB1 outb rstb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1               ; under 5 ns at ss_cold with 110 fF
XPB2 outb valid vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNB1 outb rstb stack vss sg13_hv_nmos w=2u l=0.45u ng=1            ; stacked pair at twice the width
XNB2 stack valid vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends lvlshift
