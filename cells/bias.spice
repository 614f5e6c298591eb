.subckt bias en enb ib_amp ib_comp ib_zcd vdd vss

* SUPPLY SWITCH
XPEN vdd_on enb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* BETA MULTIPLIER
* Long devices keep the mirror error from the 1 to 2 V spread of the output drains small.
XPD pgate pgate vdd_on vdd sg13_hv_pmos w=4u l=2u ng=1
XPM ngate pgate vdd_on vdd sg13_hv_pmos w=4u l=2u ng=1
XND ngate ngate vss vss sg13_hv_nmos w=2u l=2u ng=1
XNK pgate ngate src vss sg13_hv_nmos w=8u l=2u ng=4 ; four times the diode
XR src vss vss rppd w=1u l=74u b=0 ; about 19 kohm for 10 uA at tt

* START-UP
* The sense node stays high while ngate is low and pulls pgate down. The
* weak load is switched by enb, so nothing flows when disabled.
XSL sense enb vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1
XSN sense ngate vss vss sg13_hv_nmos w=2u l=2u ng=1
XSI pgate sense vss vss sg13_hv_nmos w=1u l=1u ng=1

* DISABLE CLAMPS
XCP pgate en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XCN ngate enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XCS sense enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* OUTPUT MIRRORS
XOA ib_amp ngate vss vss sg13_hv_nmos w=2u l=2u ng=1
XOC ib_comp ngate vss vss sg13_hv_nmos w=2u l=2u ng=1
XOZ ib_zcd ngate vss vss sg13_hv_nmos w=2u l=2u ng=1
.ends bias
