.subckt vddlvalid vddl valid validb vdd vss

* VDDL SENSE
* sense is high while VDDL is missing. With VDDL present the weak chain is the only
* current path, about 40 nA at ff_hot. Its gates sit on VDDL, so it pulls harder as
* VDDL falls, and the falling trip lands near the threshold of XNS.
XNS sense vddl vss vss sg13_hv_nmos w=1u l=1u ng=1                ; releases near 0.95 V against XPH
XPW1 sense vddl weak1 vdd sg13_hv_pmos w=0.15u l=40u ng=1         ; 0.15/160 um in four pieces
XPW2 weak1 vddl weak2 vdd sg13_hv_pmos w=0.15u l=40u ng=1
XPW3 weak2 vddl weak3 vdd sg13_hv_pmos w=0.15u l=40u ng=1
XPW4 weak3 vddl vdd vdd sg13_hv_pmos w=0.15u l=40u ng=1
XPH sense valid vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1             ; hysteresis, off once valid

* OUTPUTS
* The first inverter is skewed low and valid has a capacitor to VSS, so on a
* fast VDD ramp valid stays low while sense is still catching up with VDD.
XPV valid sense vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1             ; weak, valid rises slowly
XNV valid sense vss vss sg13_hv_nmos w=2u l=0.45u ng=1            ; strong, trips low on sense
XCV valid vss cap_cmim w=6u l=6u                                  ; about 55 fF
XPB validb valid vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1            ; drives the three shifters
XNB validb valid vss vss sg13_hv_nmos w=2u l=0.45u ng=1            ; balanced against XPB
.ends vddlvalid
