model comparator: replica-sensed comparator at OUT 1.6 V, trip currents up to four times the thresholds, and delay
.option num_threads=1
.param step_p=225u step_n=225u slow_p=150u slow_n=150u

* SUPPLY AND ENABLES
* From the zero state, as in the comparator's own bench.
VDD vdd 0 PWL(0 0 20n {vdd})
VENR enr 0 PWL(0 0 300n 0 301n {vdd})
VENBR enbr 0 PWL(0 0 20n {vdd} 300n {vdd} 301n 0)
REN enr en 1k
RENB enbr enb 1k

VOUT outs 0 PWL(0 0 20n 1.6)
ROUT outs out 1
RTHP vdd ithp 160k
RTHN vdd ithn 160k
IIB ib 0 PWL(0 0 300n 0 301n 10u)

* REPLICA CURRENT INTO ISENSE
* A sinking pulse clears the latch. Ramps of 1 uA/ns to 600 uA each way follow, 60 mA at
* the op-amp, so a threshold mirror drawn at three times its ratio still trips. The second
* run adds steps to 1.5 times each trip current for the delay, and slow ramps from 0.8 to
* 1.1 times each, about 0.15 uA/ns, for the trip currents themselves. The slow ramps start
* with a 50 ns ramp, because a step overshoots the sensed current by more than 10%.
IREP 0 rep PWL(0 0 500n 0 500.1n -600u 550n -600u 550.1n 0 600n 0 1200n 600u 1200.1n 0 1300n 0
+ 1900n -600u 1900.1n 0)
VSTEPP stepp 0 PWL(0 0 2000n 0 2000.1n 1 2050n 1 2050.1n 0)
VSTEPN stepn 0 PWL(0 0 2100n 0 2100.1n 1 2150n 1 2150.1n 0)
VSLOWP slowp 0 PWL(0 0 2150n 0 2200n 0.8 2500n 1.1 2500.1n 0)
VSLOWN slown 0 PWL(0 0 2550n 0 2600n 0.8 2900n 1.1 2900.1n 0)
GSTEPP 0 rep stepp 0 {step_p}
GSTEPN rep 0 stepn 0 {step_n}
GSLOWP 0 rep slowp 0 {slow_p}
GSLOWN rep 0 slown 0 {slow_n}
RREP rep out 100k
CREP rep 0 100f
VISN rep isense 0

XDUT isense out ithp ithn ib q qb en enb vdd 0 hyscomp
XLQ q 0 cparasitic c=20f
XLQB qb 0 cparasitic c=20f

.save v(vdd) v(q) i(VISN)

.control
set num_threads=1

* FAST RAMPS
tran 0.2n 1950n uic
let vh = v(vdd)[length(v(vdd)) - 1]/2
let tset = -1
let treset = -1
meas tran tset when v(q)=vh rise=1 td=600n
meas tran treset when v(q)=vh fall=1 td=1300n
if tset < 0 | treset < 0
  echo "a trip was missed"
  quit 1
end
meas tran isp find i(VISN) at=tset
meas tran irn find i(VISN) at=treset
let stepp = 1.5*isp
let stepn = -1.5*irn
let slowp = isp
let slown = -irn
alterparam step_p = $&stepp
alterparam step_n = $&stepn
alterparam slow_p = $&slowp
alterparam slow_n = $&slown
reset

* DELAY AND SLOW RAMPS
tran 0.2n 2950n uic
let vh = v(vdd)[length(v(vdd)) - 1]/2
let tsd = -1
let trd = -1
meas tran tsd when v(q)=vh rise=1 td=2000n
meas tran trd when v(q)=vh fall=1 td=2100n
if tsd < 0 | trd < 0
  echo "a step did not trip"
  quit 1
end
let delay_p = tsd - 2000.05n
let delay_n = trd - 2100.05n
let delay_ns = delay_p*1e9
if delay_n > delay_p
  let delay_ns = delay_n*1e9
end
let tslowp = -1
let tslown = -1
meas tran tslowp when v(q)=vh rise=1 td=2150n
meas tran tslown when v(q)=vh fall=1 td=2550n
if tslowp < 2200n | tslown < 2600n | tslowp > 2500n | tslown > 2900n
  echo "a slow ramp did not trip on its slow part"
  quit 1
end
meas tran slow_isp find i(VISN) at=tslowp
meas tran slow_irn find i(VISN) at=tslown

* FIGURES
* Referred to the op-amp output (100 x ISENSE).
let thr_p_ma = 100*slow_isp*1e3
let thr_n_ma = -100*slow_irn*1e3
print thr_p_ma thr_n_ma delay_ns
.endc
.end
