.subckt deadtime q zero en pg ng pdrv ndrv vdd vss

* GATE SENSE
* ng_low is high once the NMOS gate is off, pg_high_b is low once the PMOS gate
* is off. Both inverters are skewed so they trip near the switch threshold
* instead of mid-rail, and their weak side sets part of the dead time.
XPS1 ng_low ng vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XNS1 ng_low ng vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XPS2 pg_high_b pg vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1
XNS2 pg_high_b pg vss vss sg13_hv_nmos w=0.5u l=0.7u ng=1

* PMOS SWITCH REQUEST
* pdrv = not (q and en and ng_low)
XPA1 pdrv q vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
XPA2 pdrv en vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
XPA3 pdrv ng_low vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
XNA1 pdrv q stack1 vss sg13_hv_nmos w=6u l=0.45u ng=1
XNA2 stack1 en stack2 vss sg13_hv_nmos w=6u l=0.45u ng=1
XNA3 stack2 ng_low vss vss sg13_hv_nmos w=6u l=0.45u ng=1

* NMOS SWITCH REQUEST
* q_or_off = q or not en, then ndrv = not (q_or_off or zero or pg_high_b)
XPQ qb q vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNQ qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPO1 q_or_off qb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XPO2 q_or_off en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNO1 q_or_off qb stack3 vss sg13_hv_nmos w=2u l=0.45u ng=1
XNO2 stack3 en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XPR1 stack4 q_or_off vdd vdd sg13_hv_pmos w=15u l=0.4u ng=2
XPR2 stack5 zero stack4 vdd sg13_hv_pmos w=15u l=0.4u ng=2
XPR3 ndrv pg_high_b stack5 vdd sg13_hv_pmos w=15u l=0.4u ng=2
XNR1 ndrv q_or_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XNR2 ndrv zero vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XNR3 ndrv pg_high_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends deadtime
