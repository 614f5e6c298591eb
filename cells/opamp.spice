.subckt opamp env out sense sw isense ib en enb vdd vss

* BIAS FROM IB
* The reference branches, the tail and the folding sinks have no enable of their own. They run
* whenever the bias cell delivers ib, which is 200 ns before en, so their large gates are
* charged when the op-amp is enabled and only the output stage has to wake.
XMB0 ib ib vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMB2 nbias ib vdd vdd sg13_hv_pmos w=100u l=2u ng=5            ; 100 uA into the NMOS reference
XMB3 nbias nbias vss vss sg13_hv_nmos w=50u l=2u ng=3
XMBP pbias nbias vss vss sg13_hv_nmos w=50u l=2u ng=3           ; 100 uA for the PMOS reference
XMBQ pbias pbias vdd vdd sg13_hv_pmos w=100u l=2u ng=5
XMB1 tail pbias vdd vdd sg13_hv_pmos w=2720u l=2u ng=136       ; 2.8 mA tail, gm1 sets the loop bandwidth
XMB4 pcas nbias vss vss sg13_hv_nmos w=5u l=2u ng=1
XMB5 pcas pcas vdd vdd sg13_hv_pmos w=5u l=1.6u ng=1            ; keeps XM7 and XM8 saturated at ss_hot
XMB6 ncas pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMB7 ncas ncas vss vss sg13_hv_nmos w=1u l=2u ng=1              ; folding nodes near 0.42 V, sinks deep in saturation

* CLASS-AB BIAS STACKS
XMB8 pstack pstack vdd vdd sg13_hv_pmos w=13u l=0.4u ng=1      ; about 4.4 mA idle in the output stage at tt
XMB9 pab pab pstack pstack sg13_hv_pmos w=2.35u l=0.4u ng=1    ; current density of XM11
XMB10 pab nbias vss vss sg13_hv_nmos w=5u l=2u ng=1
XMB11 nstack nstack vss vss sg13_hv_nmos w=3.38u l=0.45u ng=1  ; same idle in the output NMOS
XMB12 nab nab nstack vss sg13_hv_nmos w=1.18u l=0.45u ng=1     ; current density of XM12
XMB13 nab pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=1

* INPUT PAIR
* Each side is four units (one per quadrant of the common-centroid array), so each unit
* draws its own length mismatch, which is what dominates the offset of short devices.
XM1A fold1 env tail tail sg13_hv_pmos w=450u l=0.6u ng=10       ; 1800 um a side, offset under 0.8 mV
XM1B fold1 env tail tail sg13_hv_pmos w=450u l=0.6u ng=10
XM1C fold1 env tail tail sg13_hv_pmos w=450u l=0.6u ng=10
XM1D fold1 env tail tail sg13_hv_pmos w=450u l=0.6u ng=10
XM2A fold2 fb tail tail sg13_hv_pmos w=450u l=0.6u ng=10
XM2B fold2 fb tail tail sg13_hv_pmos w=450u l=0.6u ng=10
XM2C fold2 fb tail tail sg13_hv_pmos w=450u l=0.6u ng=10
XM2D fold2 fb tail tail sg13_hv_pmos w=450u l=0.6u ng=10

* FOLDING SINKS AND CASCODES
* The sinks run at twice the current density of their reference, so their drains add half
* the capacitance to the folding nodes, whose pole is the largest delay in the loop.
XM3 fold1 nbias vss vss sg13_hv_nmos w=900u l=2u ng=45         ; tail/2 plus 0.3 mA for the output branch
XM4 fold2 nbias vss vss sg13_hv_nmos w=900u l=2u ng=45
XM5 gn ncas fold1 vss sg13_hv_nmos w=200u l=0.45u ng=10        ; wide to keep the folding pole high
XM6 mirror ncas fold2 vss sg13_hv_nmos w=200u l=0.45u ng=10

* CASCODED MIRROR
XM7 top1 mirror vdd vdd sg13_hv_pmos w=100u l=0.6u ng=10       ; offset against mirror pole at ff_cold
XM8 top2 mirror vdd vdd sg13_hv_pmos w=100u l=0.6u ng=10
XM9 gp pcas top1 vdd sg13_hv_pmos w=300u l=0.4u ng=10
XM10 mirror pcas top2 vdd sg13_hv_pmos w=300u l=0.4u ng=10

* FLOATING CLASS-AB CONTROL
XM11 gn pab gp gp sg13_hv_pmos w=40u l=0.4u ng=8               ; current density of XMB9
XM12 gp nab gn vss sg13_hv_nmos w=20u l=0.45u ng=4
XCAB gp gn cap_cmim w=130u l=130u                               ; 25 pF ties the two gates at high frequency

* OUTPUT STAGE
XMPO out gp vdd vdd sg13_hv_pmos w=5000u l=0.4u ng=100         ; 60 mA at 0.5 V across it at ss
XMNO out gn vss vss sg13_hv_nmos w=1300u l=0.45u ng=100        ; 60 mA at 0.5 V across it at ss

* MILLER COMPENSATION
XCCP millerp gp cap_cmim w=51.5u l=51.5u                        ; 4.0 pF, phase margin at +60 mA and ff_cold
XRZP out millerp vss rppd w=10u l=16u                          ; zero near the load pole
XCCN millern gn cap_cmim w=36u l=36u                            ; 2.0 pF
XRZN out millern vss rppd w=10u l=20u

* REPLICA AT 1:100
XMPR isense gp vdd vdd sg13_hv_pmos w=50u l=0.4u ng=1           ; one finger of the output PMOS
XMNR isense gn vss vss sg13_hv_nmos w=13u l=0.45u ng=1          ; one finger of the output NMOS

* GAIN-2 DIVIDER
XRUP sense fb vss rppd w=20u l=200u                            ; large for a matched ratio, 0.17 mV at ENV
XRDN fb vss vss rppd w=20u l=200u
* The upper arm is the lower arm plus the input pair's effective capacitance less XCFF. The pair
* presents about 0.9 pF, not its 2.9 pF of gate capacitance, because the tail follows the input
* in closed loop.
XCUP sense fb cap_cmim w=67.15u l=67.15u
XCDN fb vss cap_cmim w=63u l=63u

* RIPPLE FEED-FORWARD
* The square part of the ripple (the inductive part of the closed-loop output impedance) is
* cancelled by a capacitor from SW into fb, and the triangle part (the resistive part) by a
* current from SW into fb, which the divider's capacitance integrates above its 9 MHz corner.
* XCUP is reduced by XCFF, and the resistive branch has a twin to ground, so that the gain
* stays 2 when SW equals OUT.
XCFF sw fb cap_cmim w=9u l=9u                                   ; 120 fF, least worst ripple over the corners
XRFF sw fbfeed vss rppd w=0.5u l=460u                          ; 240 kohm, best triangle cancellation at tt
XCFB fbfeed fb cap_cmim w=36u l=36u                             ; 2 pF, blocks the DC of SW
XRFR fb fbreturn vss rppd w=0.5u l=460u
XCFR fbreturn vss cap_cmim w=36u l=36u

* POWER-DOWN CLAMPS
XSP2 mirror en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSP4 pab en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSP5 pstack en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSP6 gp en vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* POWER-UP CLAMP
* While VDD ramps with VDDL absent, en floats up to 0.7 V before the level shifter can act,
* and the output PMOS gate lags VDD behind the class-AB capacitor. This clamp takes en
* through a 20 ns filter, so its gate stays near 0 V through the ramp.
XRPU en en_slow vss rppd w=1u l=78u b=0                        ; 20 kohm
XCPU en_slow vss cap_cmim w=26u l=26u                           ; 1 pF
XSPU gp en_slow vdd vdd sg13_hv_pmos w=400u l=0.4u ng=40       ; holds gp within a few hundred mV of VDD
XSN3 nab enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XSN4 nstack enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XSN5 gn enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* WIRE ESTIMATES
XCW1 gp vss cparasitic c=300f     ; wire estimate, gate bus of the output PMOS
XCW2 gn vss cparasitic c=150f     ; wire estimate, gate bus of the output NMOS
XCW3 out vss cparasitic c=500f    ; wire estimate, output bus to the pad

.ends opamp
