.subckt decap vdd vss

* DAMPED DECOUPLING
* The series resistor is about sqrt(L/C) of the two package leads (0.6 nH) against the
* on-chip capacitance, so the supply tank settles in a cycle instead of ringing.
XC1 vdd damp cap_cmim w=130u l=130u    ; 25 pF each, 101 pF in all
XC2 vdd damp cap_cmim w=130u l=130u
XC3 vdd damp cap_cmim w=130u l=130u
XC4 vdd damp cap_cmim w=130u l=130u
XR1 damp vss vss rppd w=80u l=0.5u b=0  ; 2.5 ohm with its heads
.ends decap
