.subckt deadtime q zero en pg ng pdrv ndrv vdd vss

* INPUT INVERTERS
XPQ qb q vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1  ; drives both request gates
XNQ qb q vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XPE enb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1  ; static, minimum
XNE enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPZ zerob zero vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1  ; detector path
XNZ zerob zero vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* PMOS SWITCH REQUEST
* pdrv = not (qb or enb or ng), and a high pdrv turns the PMOS switch on through
* the inverting driver. The NOR reads the NMOS switch gate directly. Its ng
* pull-down holds pdrv low until ng is near one threshold, and the weak series
* pull-up then sets the dead time.
XPR1 stack1 enb vdd vdd sg13_hv_pmos w=9.5u l=0.4u ng=1 ; 0.9 ns dead time at tt
XPR2 stack2 qb stack1 vdd sg13_hv_pmos w=9.5u l=0.4u ng=1
XPR3 pdrv ng stack2 vdd sg13_hv_pmos w=9.5u l=0.4u ng=1
XNR1 pdrv qb vss vss sg13_hv_nmos w=10u l=0.45u ng=1    ; fast PMOS turn-off
XNR2 pdrv enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XNR3 pdrv ng vss vss sg13_hv_nmos w=20u l=0.45u ng=2    ; outdraws the stack until ng is near threshold

* NMOS SWITCH REQUEST
* ndrv = not (pg and qb and en and zerob), and a low ndrv turns the NMOS switch
* on. The pg pull-up holds ndrv high until pg is within about one threshold of
* vdd, and the weak series pull-down then sets the dead time.
XPA1 ndrv qb vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2     ; fast NMOS turn-off
XPA2 ndrv en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XPA3 ndrv zerob vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1   ; detector trip
XPA4 ndrv pg vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2     ; outdraws the stack until pg is near vdd
XNA1 ndrv pg stack3 vss sg13_hv_nmos w=3.6u l=0.45u ng=1 ; 0.77 ns dead time at tt
XNA2 stack3 qb stack4 vss sg13_hv_nmos w=3.6u l=0.45u ng=1
XNA3 stack4 en stack5 vss sg13_hv_nmos w=3.6u l=0.45u ng=1
XNA4 stack5 zerob vss vss sg13_hv_nmos w=3.6u l=0.45u ng=1
.ends deadtime
