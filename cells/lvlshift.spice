.subckt lvlshift in out outb vddl vdd vss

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

* Clamps rstb to in while setb is high. With VDDL absent this holds the output
* low and makes the latch power up in that state. It carries no static current.
* Note that the latch keeps out high if VDDL is removed while in is high.
XNH rstb setb in vss sg13_hv_nmos w=0.3u l=8u ng=1   ; weak, so it never loads the logic output driving in

* OUTPUT BUFFERS
XPO out setb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNO out setb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPB outb rstb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNB outb rstb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends lvlshift
