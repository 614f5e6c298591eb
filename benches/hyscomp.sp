hyscomp testbench: replica-sensed hysteresis comparator at OUT = 0.5, 1.6 and 2.5 V
.option num_threads=1

* SUPPLY AND ENABLES
* The run starts from the zero state with the supplies ramped in 20 ns. In power-down
* most conveyor nodes hang on leakage, and the operating point failed at sf, 3.6 V
* and -20 C.
VDD vdd 0 PWL(0 0 20n {vdd})
VENR enr 0 PWL(0 0 300n 0 301n {vdd})
VENBR enbr 0 PWL(0 0 20n {vdd} 300n {vdd} 301n 0)
REN enr en 1k
RENB enbr enb 1k

* REPLICA CURRENT INTO ISENSE
* Idle, +-150 uA for the conveyor error, ramps of 0.1 uA/ns through the trip
* points, then steps to 1.5 times the threshold. The replica is a current
* source with 100 kohm to OUT and 100 fF, so an offset between ISENSE and OUT
* shows up in the sensed current.

* ONE COMPARATOR FOR EACH OUTPUT VOLTAGE
.subckt hyscell q en enb vdd params: level=1.6
VOUT outs 0 PWL(0 0 20n {level})
ROUT outs out 1
VSUP vdd vddc 0
VTHP vdd thpr 0
VTHN vdd thnr 0
RTHP thpr ithp 160k
RTHN thnr ithn 160k
IIB ib 0 PWL(0 0 300n 0 301n 10u)
IREP 0 rep PWL(0 0 600n 0 600.1n 150u 800n 150u 800.1n -150u 1000n -150u 1000.1n -300u 1050n -300u
+ 1050.1n 0 1100n 120u 1700n 180u 1720n 180u 1720.1n 0 1750n -120u 2350n -180u 2370n -180u 2370.1n 0
+ 2450n 0 2450.1n 225u 2500n 225u 2500.1n 0 2550n 0 2550.1n -225u 2600n -225u 2600.1n 0)
RREP rep out 100k
CREP rep 0 100f
VISN rep isense 0
XDUT isense out ithp ithn ib q qb en enb vddc 0 hyscomp
XLQ q 0 cparasitic c=20f
XLQB qb 0 cparasitic c=20f
.ends

X1 q1 en enb vdd hyscell level=0.5
X2 q2 en enb vdd hyscell level=1.6
X3 q3 en enb vdd hyscell level=2.5

.save v(vdd) v(q1) v(q2) v(q3) i(v.x1.vsup) i(v.x2.vsup) i(v.x3.vsup)
+ i(v.x1.vthp) i(v.x2.vthp) i(v.x3.vthp) i(v.x1.vthn) i(v.x2.vthn) i(v.x3.vthn)
+ i(v.x1.visn) i(v.x2.visn) i(v.x3.visn)
+ v(x1.isense) v(x2.isense) v(x3.isense) v(x1.out) v(x2.out) v(x3.out)

.control
set num_threads=1
tran 0.2n 2650n uic
let vh = v(vdd)[length(v(vdd)) - 1]/2
let failed = 0

* OUT LEVEL 1
let isup = i(v.x1.vsup)
let ipdall = i(v.x1.vsup) + i(v.x1.vthp) + i(v.x1.vthn)
let isen = i(v.x1.visn)
let verr = v(x1.isense) - v(x1.out)
let ithp = i(v.x1.vthp)
let ithn = i(v.x1.vthn)
meas tran ipd1 avg ipdall from=200n to=300n
meas tran iconv1 avg isup from=500n to=600n
meas tran vpos1 avg verr from=750n to=800n
meas tran vneg1 avg verr from=950n to=1000n
let tset1 = -1
let treset1 = -1
let tsd1 = -1
let trd1 = -1
meas tran tset1 when v(q1)=vh rise=1 td=1100n
meas tran treset1 when v(q1)=vh fall=1 td=1750n
meas tran tsd1 when v(q1)=vh rise=1 td=2450n
meas tran trd1 when v(q1)=vh fall=1 td=2550n
if tset1 < 0 | treset1 < 0 | tsd1 < 0 | trd1 < 0
  echo "out level 1: a trip was missed"
  let failed = failed + 1
else
  meas tran isp1 find isen at=tset1
  meas tran irn1 find isen at=treset1
  meas tran ipinp1 find ithp at=tset1
  meas tran ipinn1 find ithn at=treset1
end

* OUT LEVEL 2
let isup = i(v.x2.vsup)
let ipdall = i(v.x2.vsup) + i(v.x2.vthp) + i(v.x2.vthn)
let isen = i(v.x2.visn)
let verr = v(x2.isense) - v(x2.out)
let ithp = i(v.x2.vthp)
let ithn = i(v.x2.vthn)
meas tran ipd2 avg ipdall from=200n to=300n
meas tran iconv2 avg isup from=500n to=600n
meas tran vpos2 avg verr from=750n to=800n
meas tran vneg2 avg verr from=950n to=1000n
let tset2 = -1
let treset2 = -1
let tsd2 = -1
let trd2 = -1
meas tran tset2 when v(q2)=vh rise=1 td=1100n
meas tran treset2 when v(q2)=vh fall=1 td=1750n
meas tran tsd2 when v(q2)=vh rise=1 td=2450n
meas tran trd2 when v(q2)=vh fall=1 td=2550n
if tset2 < 0 | treset2 < 0 | tsd2 < 0 | trd2 < 0
  echo "out level 2: a trip was missed"
  let failed = failed + 1
else
  meas tran isp2 find isen at=tset2
  meas tran irn2 find isen at=treset2
  meas tran ipinp2 find ithp at=tset2
  meas tran ipinn2 find ithn at=treset2
end

* OUT LEVEL 3
let isup = i(v.x3.vsup)
let ipdall = i(v.x3.vsup) + i(v.x3.vthp) + i(v.x3.vthn)
let isen = i(v.x3.visn)
let verr = v(x3.isense) - v(x3.out)
let ithp = i(v.x3.vthp)
let ithn = i(v.x3.vthn)
meas tran ipd3 avg ipdall from=200n to=300n
meas tran iconv3 avg isup from=500n to=600n
meas tran vpos3 avg verr from=750n to=800n
meas tran vneg3 avg verr from=950n to=1000n
let tset3 = -1
let treset3 = -1
let tsd3 = -1
let trd3 = -1
meas tran tset3 when v(q3)=vh rise=1 td=1100n
meas tran treset3 when v(q3)=vh fall=1 td=1750n
meas tran tsd3 when v(q3)=vh rise=1 td=2450n
meas tran trd3 when v(q3)=vh fall=1 td=2550n
if tset3 < 0 | treset3 < 0 | tsd3 < 0 | trd3 < 0
  echo "out level 3: a trip was missed"
  let failed = failed + 1
else
  meas tran isp3 find isen at=tset3
  meas tran irn3 find isen at=treset3
  meas tran ipinp3 find ithp at=tset3
  meas tran ipinn3 find ithn at=treset3
end

if failed > 0
  echo "a trip point was not reached"
  quit 1
end

* FIGURES
* Trip currents are referred to the op-amp output (100 x ISENSE) at OUT = 1.6 V.
* The other figures are the worst of the three output levels. The conveyor
* current is the whole cell at idle, bias and comparators included.
let thr_p_ma = 100*isp2*1e3
let thr_n_ma = -100*irn2*1e3
let errs = vector(6)
let errs[0] = 100*abs(100*isp1/(1000*ipinp1) - 1)
let errs[1] = 100*abs(100*isp2/(1000*ipinp2) - 1)
let errs[2] = 100*abs(100*isp3/(1000*ipinp3) - 1)
let errs[3] = 100*abs(-100*irn1/(1000*ipinn1) - 1)
let errs[4] = 100*abs(-100*irn2/(1000*ipinn2) - 1)
let errs[5] = 100*abs(-100*irn3/(1000*ipinn3) - 1)
let thr_err_pct = vecmax(errs)
let delays = vector(6)
let delays[0] = tsd1 - 2450.05n
let delays[1] = tsd2 - 2450.05n
let delays[2] = tsd3 - 2450.05n
let delays[3] = trd1 - 2550.05n
let delays[4] = trd2 - 2550.05n
let delays[5] = trd3 - 2550.05n
let delay_ns = vecmax(delays)*1e9
let worst = vector(3)
let worst[0] = iconv1
let worst[1] = iconv2
let worst[2] = iconv3
let iconv_ma = vecmax(worst)*1e3
let worst[0] = ipd1
let worst[1] = ipd2
let worst[2] = ipd3
let ipd_ua = vecmax(worst)*1e6
let verrs = vector(6)
let verrs[0] = abs(vpos1)
let verrs[1] = abs(vpos2)
let verrs[2] = abs(vpos3)
let verrs[3] = abs(vneg1)
let verrs[4] = abs(vneg2)
let verrs[5] = abs(vneg3)
let vconv_mv = vecmax(verrs)*1e3
let thr_p_lo_ma = 100*isp1*1e3
let thr_p_hi_ma = 100*isp3*1e3
let thr_n_lo_ma = -100*irn1*1e3
let thr_n_hi_ma = -100*irn3*1e3
print thr_p_ma
print thr_n_ma
print thr_p_lo_ma
print thr_p_hi_ma
print thr_n_lo_ma
print thr_n_hi_ma
print thr_err_pct
print delay_ns
print iconv_ma
print ipd_ua
print vconv_mv
.endc
.end
