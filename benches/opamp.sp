Op-amp block figures: quiescent and power-down current, offset, lag, large-signal step, ripple feed-forward, wake
.option num_threads=1
.param vswdc = 1.8512
.param period = 62.5n
.param vswitch = {vswdc + 0.04}
.param plateau = {period*vswitch/vdd - 1n}
.param twake = 300n

* SUPPLIES AND ENABLES
* Each op-amp copy has its own supply, so VDD counts the DUT alone.
VDD vdd 0 {vdd}
VDDPAIR vddpair 0 {vdd}
VDDWAKE vddwake 0 {vdd}
VDDBIAS vddbias 0 {vdd}
VEN enable 0 {vdd}
REN enable en 1k
VENB enableb 0 0
RENB enableb enb 1k

* BIAS
* One bias cell for each copy, enabled from the start. Its comparator and detector
* outputs carry their usual loads.
VBEN bias_enable 0 {vdd}
VBENB bias_enableb 0 0
Xbias bias_enable bias_enableb ib ib_comp ib_zcd vddbias 0 bias
Xbiasfed bias_enable bias_enableb ibfed ib_compfed ib_zcdfed vddbias 0 bias
Xbiasplain bias_enable bias_enableb ibplain ib_compplain ib_zcdplain vddbias 0 bias
Xbiaswake bias_enable bias_enableb ibwake ib_compwake ib_zcdwake vddbias 0 bias
Rcomp ib_comp vddbias 100k
Rzcd ib_zcd vddbias 100k
Rcompfed ib_compfed vddbias 100k
Rzcdfed ib_zcdfed vddbias 100k
Rcompplain ib_compplain vddbias 100k
Rzcdplain ib_zcdplain vddbias 100k
Rcompwake ib_compwake vddbias 100k
Rzcdwake ib_zcdwake vddbias 100k

* TARGET THROUGH 50 OHM
VENV envsource 0 dc 0.8 ac 0 pwl(0 0.8 10u 0.8)
RENV envsource env 50

* DUT WITH PA LOAD AND INDUCTOR
* The source behind the inductor carries the DC load current, so the op-amp idles at 1.6 V.
XDUT env out out sw isense ib en enb vdd 0 opamp
RLOAD out 0 20
CLOAD out 0 100p
VSW sw 0 dc {vswdc}
LBUCK sw coil 1u
RBUCK coil out 3.14

* RIPPLE PAIR
* Both copies see the same switching node. The second has its sw pin on its own output, so its
* feed-forward network only completes the divider and nothing is injected.
XFED env outfed outfed swnode isensefed ibfed en enb vddpair 0 opamp
XPLAIN env outplain outplain outplain isenseplain ibplain en enb vddpair 0 opamp
VSWITCH swsource 0 dc {vswitch} pwl(0 {vswitch} 299n {vswitch} 300n 0 301n {vdd} {301n+plateau} {vdd}
+ {302n+plateau} 0 {300n+period} 0) r=300n
RSWITCH swsource swnode 0.5
LFED swnode coilfed 1u
RFED coilfed outfed 3.14
RLOADFED outfed 0 20
CLOADFED outfed 0 100p
LPLAIN swnode coilplain 1u
RPLAIN coilplain outplain 3.14
RLOADPLAIN outplain 0 20
CLOADPLAIN outplain 0 100p

* WAKE COPY
* The bias runs from the start and the op-amp's enable steps at twake. The buck is still off,
* so the op-amp alone lifts the PA load and its sw pin sits at its own output.
VENWAKE enablewake 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
RENWAKE enablewake enwake 1k
VENBWAKE enablebwake 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
RENBWAKE enablebwake enbwake 1k
XWAKE env outwake outwake outwake isensewake ibwake enwake enbwake vddwake 0 opamp
RLOADWAKE outwake 0 20
CLOADWAKE outwake 0 100p

* STAND-INS
* The comparator's conveyor holds each replica at its output voltage.
ECONVEYOR conveyor 0 out 0 1
RCONVEYOR conveyor isense 10
ECONVEYORFED conveyorfed 0 outfed 0 1
RCONVEYORFED conveyorfed isensefed 10
ECONVEYORPLAIN conveyorplain 0 outplain 0 1
RCONVEYORPLAIN conveyorplain isenseplain 10
ECONVEYORWAKE conveyorwake 0 outwake 0 1
RCONVEYORWAKE conveyorwake isensewake 10

.save v(out) v(env) v(vdd) i(VDD) v(outfed) v(outplain) v(outwake)

.control
set num_threads=1

* CLOSED-LOOP LAG
* ENV to OUT with the PA load and the inductor, at zero op-amp current and OUT at 0.5, 1.6
* and 2.5 V. The lag is the phase delay, and the bandwidth is taken against the gain at 100 kHz.
set worst_lag5 = 0
set worst_lag10 = 0
set worst_bw = 1e6
alter @VENV[acmag] = 1
foreach venv 0.25 0.8 1.25
  let vout = 2*$venv
  let vsw = vout*(1 + 3.14/20)
  alter VENV dc = $venv
  alter VSW dc = $&vsw
  alter VSWITCH dc = $&vsw
  ac lin 3 5meg 15meg
  let lag = -cph(v(out)/v(env))/(2*pi*real(frequency))*1e9
  let lag5 = real(lag[0])
  let lag10 = real(lag[1])
  set lag5_ns = $&lag5
  set lag10_ns = $&lag10
  if lag5 > $worst_lag5
    set worst_lag5 = $&lag5
  end
  if lag10 > $worst_lag10
    set worst_lag10 = $&lag10
  end

  ac dec 50 100k 1g
  let gain = mag(v(out)/v(env))
  let gain_low = gain[0]
  let f3 = 0
  meas ac f3 when gain=gain_low/sqrt(2) fall=1
  let bw = f3/1e6
  echo "out $&vout V: lag $lag5_ns ns at 5 MHz, $lag10_ns ns at 10 MHz, bandwidth $&bw MHz, low-frequency gain $&gain_low"
  if bw < $worst_bw
    set worst_bw = $&bw
  end
  destroy all
end
let lag_5mhz_ns = $worst_lag5
let lag_10mhz_ns = $worst_lag10
let bw_3db_mhz = $worst_bw
print lag_5mhz_ns lag_10mhz_ns bw_3db_mhz
alter @VENV[acmag] = 0
alter VENV dc = 0.8
alter VSW dc = 1.8512
alter VSWITCH dc = 1.8912

* QUIESCENT, OFFSET, RIPPLE AND WAKE
tran 0.2n 2u
meas tran idd_total avg i(VDD) from=1.6u to=2u
meas tran vout_mean avg v(out) from=1.6u to=2u
meas tran venv_mean avg v(env) from=1.6u to=2u
meas tran fed_max max v(outfed) from=1.6u to=2u
meas tran fed_min min v(outfed) from=1.6u to=2u
meas tran plain_max max v(outplain) from=1.6u to=2u
meas tran plain_min min v(outplain) from=1.6u to=2u
meas tran fed_total rms v(outfed) from=1.6u to=2u
meas tran fed_mean avg v(outfed) from=1.6u to=2u
meas tran plain_total rms v(outplain) from=1.6u to=2u
meas tran plain_mean avg v(outplain) from=1.6u to=2u
let iq_ma = -idd_total*1000
* offset referred to ENV, OUT/2 - ENV
let offset_mv = (vout_mean/2 - venv_mean)*1000
let ripple_fed_mv = (fed_max - fed_min)*1000
let ripple_plain_mv = (plain_max - plain_min)*1000
let ripple_cancel_pct = 100*(1 - ripple_fed_mv/ripple_plain_mv)
let ripple_fed_rms_mv = sqrt(fed_total^2 - fed_mean^2)*1000
let ripple_plain_rms_mv = sqrt(plain_total^2 - plain_mean^2)*1000
let ripple_cancel_rms_pct = 100*(1 - ripple_fed_rms_mv/ripple_plain_rms_mv)
print iq_ma offset_mv
print ripple_fed_mv ripple_plain_mv ripple_cancel_pct
print ripple_fed_rms_mv ripple_plain_rms_mv ripple_cancel_rms_pct

* The wake time runs from the enable step to the last exit from the 20 mV band. An output
* still outside the band at the end reports the whole run after the step.
let wake_error = abs(v(outwake) - 1.6)
let last = length(wake_error) - 1
let t_exit = time[last]
if wake_error[last] < 0.02
  meas tran t_exit when wake_error=0.02 cross=last
end
let t_wake_ns = (t_exit - 300n)*1e9
let t_up = 0
meas tran t_up when v(outwake)=1.58 rise=1
let t_up_ns = (t_up - 300n)*1e9
meas tran wake_peak max v(outwake) from=300n to=1u
let wake_overshoot_mv = (wake_peak - 1.6)*1000
print t_wake_ns t_up_ns wake_overshoot_mv

* LARGE-SIGNAL STEP
* ENV 0.5 V to 1.1 V and back, so OUT steps between 1.0 V and 2.2 V. The inductor is made
* large so that it holds 80 mA through the step, and the op-amp swings from -30 to +30 mA.
alter @VSWITCH[pwl] = [ 0 1.8912 10u 1.8912 ]
alter VSW dc = 1.2512
alter LBUCK = 1
alter @VENV[pwl] = [ 0 0.5 300n 0.5 310n 1.1 700n 1.1 710n 0.5 1.2u 0.5 ]
tran 0.2n 1.2u
let t20_rise = 0
let t80_rise = 0
let t20_fall = 0
let t80_fall = 0
meas tran t20_rise when v(out)=1.24 rise=1
meas tran t80_rise when v(out)=1.96 rise=1
meas tran t80_fall when v(out)=1.96 fall=1
meas tran t20_fall when v(out)=1.24 fall=1
let slope = deriv(v(out))
meas tran slope_rise max slope from=300n to=400n
meas tran slope_fall min slope from=700n to=800n
meas tran out_peak max v(out) from=300n to=700n
meas tran out_high avg v(out) from=600n to=700n
let slew_rise_vus = slope_rise/1e6
let slew_fall_vus = -slope_fall/1e6
let edge_rise_ns = (t80_rise - t20_rise)*1e9
let edge_fall_ns = (t20_fall - t80_fall)*1e9
let step_overshoot_mv = (out_peak - out_high)*1000
print slew_rise_vus slew_fall_vus edge_rise_ns edge_fall_ns step_overshoot_mv

* POWER-DOWN
* The bias cells are disabled too, and OUT falls to 0 V through the load.
let vsupply = v(vdd)[0]
alter VEN dc = 0
alter VENB dc = $&vsupply
alter VBEN dc = 0
alter VBENB dc = $&vsupply
alter VSW dc = 0
alter LBUCK = 1u
alter @VENV[pwl] = [ 0 0.8 10u 0.8 ]
tran 1n 2u
meas tran idd_down avg i(VDD) from=1u to=2u
let ipd_ua = -idd_down*1e6
print ipd_ua
.endc
.end
