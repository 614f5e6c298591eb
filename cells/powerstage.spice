.subckt powerstage pg ng sw pvdd pvss

* SWITCHES
* Sized for Ron at ss_hot and 3.0 V (7.3 and 1.9 ohm mm), 10 um fingers.
XP sw pg pvdd pvdd sg13_hv_pmos w=10000u l=0.4u ng=1000 ; 0.73 ohm
XN sw ng pvss pvss sg13_hv_nmos w=4500u l=0.45u ng=450 ; 0.43 ohm

* DECOUPLING
* 112 pF nominal, so the low capacitor corner (0.9) still leaves 100 pF.
XC1 pvdd pvss cap_cmim w=137u l=137u
XC2 pvdd pvss cap_cmim w=137u l=137u
XC3 pvdd pvss cap_cmim w=137u l=137u
XC4 pvdd pvss cap_cmim w=137u l=137u
.ends powerstage
