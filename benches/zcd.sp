zcd testbench: zero-current detector on three NMOS phases with 0.5, 1.6 and 2.5 mA/ns inductor slopes
.option num_threads=1

* SUPPLY AND ENABLES
VDD vdd 0 {vdd}
VSUP vdd vddc 0
VENR enr 0 PWL(0 0 100n 0 101n {vdd})
VENBR enbr 0 PWL(0 {vdd} 100n {vdd} 101n 0)
REN enr en 1k
RENB enbr enb 1k
IIB ib 0 PWL(0 0 100n 0 101n 10u)

* SWITCHING NODE
* SW is -0.4 ohm times the inductor current while ng is high. Each phase starts
* with a dead-time diode step and crosses zero current about 30 ns after ng rises.
VSW swsrc 0 PWL(0 0 150n 0 151n {vdd} 221n {vdd} 221.5n -0.7 222n -0.7 222.3n -0.0060 262n 0.0020
+ 262.5n -0.7 263.5n {vdd} 265n 0.2 268n 2.5 271n 0.8 274n 1.6 281n 1.6 281.5n {vdd}
+ 321n {vdd} 321.5n -0.7 322n -0.7 322.3n -0.0192 362n 0.0064 362.5n -0.7 363.5n {vdd}
+ 365n 0.2 368n 2.5 371n 0.8 374n 1.6 381n 1.6 381.5n {vdd} 421n {vdd} 421.5n -0.7
+ 422n -0.7 422.3n -0.0300 462n 0.0100 462.5n -0.7 463.5n {vdd} 465n 0.2 468n 2.5 471n 0.8
+ 474n 1.6 481n 1.6 481.5n {vdd})
RSW swsrc sw 1

* LATCH AND GATE SIGNALS
VQ qsrc 0 PWL(0 0 150n 0 150.2n {vdd} 220n {vdd} 220.2n 0 280n 0 280.2n {vdd} 320n {vdd} 320.2n 0
+ 380n 0 380.2n {vdd} 420n {vdd} 420.2n 0 480n 0 480.2n {vdd})
RQ qsrc q 100
VNG ngsrc 0 PWL(0 0 222n 0 222.3n {vdd} 262n {vdd} 262.3n 0 322n 0 322.3n {vdd} 362n {vdd} 362.3n 0
+ 422n 0 422.3n {vdd} 462n {vdd} 462.3n 0)
RNG ngsrc ng 100

XDUT sw ng q zero ib en enb vddc 0 zcd
XLZ zero 0 cparasitic c=20f

.save v(vdd) v(zero) v(q) v(swsrc) i(vsup)

.control
set num_threads=1
tran 0.02n 500n
let vh = v(vdd)[0]/2
let ron = 0.4
let isup = i(vsup)

meas tran ipd avg isup from=50n to=100n
meas tran izcd avg isup from=200n to=500n
meas tran zpd max v(zero) from=50n to=100n
let izcd_ua = izcd*1e6
let ipd_ua = ipd*1e6

* ONE NMOS PHASE FOR EACH SLOPE
let failed = 0
let clears = vector(3)
let tz1 = -1
let tc1 = -1
let tz2 = -1
let tc2 = -1
let tz3 = -1
let tc3 = -1
meas tran tz1 when v(zero)=vh rise=1 td=222.3n
meas tran tc1 when v(zero)=vh fall=1 td=280.1n
meas tran tz2 when v(zero)=vh rise=1 td=322.3n
meas tran tc2 when v(zero)=vh fall=1 td=380.1n
meas tran tz3 when v(zero)=vh rise=1 td=422.3n
meas tran tc3 when v(zero)=vh fall=1 td=480.1n
if tz1 < 0 | tc1 < 0 | tz2 < 0 | tc2 < 0 | tz3 < 0 | tc3 < 0
  echo "the detector missed a phase"
  quit 1
end
if tz1 > 262n | tz2 > 362n | tz3 > 462n
  echo "zero rose after the NMOS phase ended"
  quit 1
end
if zpd > vh
  echo "zero is high in power-down"
  quit 1
end
meas tran vtrip1 find v(swsrc) at=tz1
meas tran vtrip2 find v(swsrc) at=tz2
meas tran vtrip3 find v(swsrc) at=tz3

* FIGURES
* Trip currents are the inductor current at the rise of zero (positive is
* early), for slopes of 0.5, 1.6 and 2.5 mA/ns, and the worst of the three.
let trip_slow_ma = -vtrip1/ron*1e3
let trip_typ_ma = -vtrip2/ron*1e3
let trip_fast_ma = -vtrip3/ron*1e3
let trip_ma = trip_slow_ma
if abs(trip_typ_ma) > abs(trip_ma)
  let trip_ma = trip_typ_ma
end
if abs(trip_fast_ma) > abs(trip_ma)
  let trip_ma = trip_fast_ma
end
let clears[0] = tc1 - 280.1n
let clears[1] = tc2 - 380.1n
let clears[2] = tc3 - 480.1n
let zero_clear_ns = vecmax(clears)*1e9
print trip_ma
print trip_slow_ma
print trip_typ_ma
print trip_fast_ma
print zero_clear_ns
print izcd_ua
print ipd_ua
.endc
.end
