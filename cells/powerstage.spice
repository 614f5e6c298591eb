.subckt powerstage pg ng sw pvdd pvss

* SWITCHES
* Sized for Ron at ss_hot and 3.0 V (7.3 and 1.9 ohm mm), 10 um fingers.
XP sw pg pvdd pvdd sg13_hv_pmos w=10000u l=0.4u ng=1000 ; 0.73 ohm
XN sw ng pvss pvss sg13_hv_nmos w=4500u l=0.45u ng=450 ; 0.43 ohm

* SW EDGE CAPACITOR
* Slows the inductor-driven fall of SW. Without it SW fell at about 20 V/ns into
* the NMOS switch's reverse conduction, which lags by about 0.25 ns in this
* model, undershot to -1.9 V and stopped the transient at ss_hot. Tied to PVDD,
* its charge circulates through the PMOS switch at the hard edge instead of
* being drawn through the package.
XCSW pvdd sw cap_cmim w=85u l=85u ; 10.8 pF

* DECOUPLING
* 112 pF nominal, so the low capacitor corner (0.9) still leaves 100 pF. The
* series resistor damps the package resonance together with the decap cell
* (101 pF and 2.5 ohm) beside it, about 1.8 ohm in all against the 1.7 ohm of
* 0.6 nH on 213 pF.
XC1 pvdd damp cap_cmim w=137u l=137u
XC2 pvdd damp cap_cmim w=137u l=137u
XC3 pvdd damp cap_cmim w=137u l=137u
XC4 pvdd damp cap_cmim w=137u l=137u
XR1 damp pvss pvss rppd w=33u l=0.5u b=0 ; 6 ohm with its heads
.ends powerstage
