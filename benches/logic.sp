logic: sequencer on kit cells with its level shifters and VDDL-valid detector, release order, power-down and VDDL loss

* INTEGRATION
* Trapezoidal, because gear stopped with 'timestep too small' on EN 0.15 ns into an
* input edge at one corner or another, tstep 2n or 1n alike.
.option num_threads=1 method=trap

* SUPPLIES
* Ramped from the zero state as on the board, VDD first and VDDL 20 ns later. VDDL
* comes straight from its source. Through 1 ohm, with or without 20 pF at the pin,
* the run stopped with 'timestep too small' on VDDL 0.15 ns into an input edge.
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvddl vddl 0 PWL(0 0 20n 0 40n {vddl} 1.1u {vddl} 1.2u 0)

* EN AND CLK
* EN rises at 60 ns, falls at 570 ns with CLK stopped, rises again at 645 ns, and
* stays high while VDDL falls from 1.1 us. CLK runs at 40 MHz from 50 to 540 ns and
* from 640 ns to 1.09 us, and the gate edges fall where CLK is low.
Ven en_source 0 PWL(0 0 60n 0 60.5n {vddl} 570n {vddl} 570.5n 0 645n 0 645.5n {vddl})
Vclk_free clk_free 0 PULSE(0 {vddl} 50n 0.5n 0.5n 12n 25n)
Vclk_gate clk_gate 0 PWL(0 0 45n 0 46n 1 540n 1 541n 0 640n 0 641n 1 1.09u 1 1.091u 0)
Bclk clk_source 0 V = v(clk_free) * v(clk_gate)
Ren en_source en 50
Rclk clk_source clk 50

* SEQUENCER, DETECTOR AND SHIFTERS
Xseq clk en en_bias en_amp en_buck vddl 0 seq
Xvalid vddl vddl_valid vddl_validb vdd 0 vddlvalid
Xshift_bias en_bias bias_on bias_off vddl_valid vddl_validb vddl vdd 0 lvlshift
Xshift_amp en_amp amp_on amp_off vddl_valid vddl_validb vddl vdd 0 lvlshift
Xshift_buck en_buck buck_on buck_off vddl_valid vddl_validb vddl vdd 0 lvlshift

* LOADS
* Gate charge over the swing of every device that each net meets in the modulator,
* taken at ff where it is largest, and the wire estimates of the top level. The
* complementary nets have no wire estimate there and get their true net's.
Cbias_on bias_on 0 2f
Cbias_off bias_off 0 56f
Camp_on amp_on 0 71f
Camp_off amp_off 0 52f
Cbuck_on buck_on 0 35f
Cbuck_off buck_off 0 16f
Xwire_bias_on bias_on 0 cparasitic c=30f
Xwire_bias_off bias_off 0 cparasitic c=30f
Xwire_amp_on amp_on 0 cparasitic c=60f
Xwire_amp_off amp_off 0 cparasitic c=60f
Xwire_buck_on buck_on 0 cparasitic c=60f
Xwire_buck_off buck_off 0 cparasitic c=60f
Xwire_vddl_valid vddl_valid 0 cparasitic c=20f
Xwire_vddl_validb vddl_validb 0 cparasitic c=20f

.save v(vdd) v(vddl) v(en) v(bias_on) v(amp_on) v(buck_on) v(bias_off) v(amp_off) v(buck_off)
.tran 2n 1.95u uic

.control
set num_threads=1
run

* LEVELS
* Every measure starts from an impossible value, so one that fails is counted.
let errors = 0
let vdd_level = -1
meas tran vdd_level find v(vdd) at=100n
if vdd_level < 0
  let errors = errors + 1
end
let low_limit = 0.1 * vdd_level
let high_limit = 0.9 * vdd_level
let half_high = 0.5 * vdd_level
let vddl_level = -1
meas tran vddl_level find v(vddl) at=100n
if vddl_level < 0
  let errors = errors + 1
end
let half_low = 0.5 * vddl_level
let cycle = 25n

* RELEASE AFTER EN
let t_en = -1
let t_bias = -1
let t_amp = -1
let t_buck = -1
meas tran t_en when v(en)=$&half_low rise=1
meas tran t_bias when v(bias_on)=$&half_high rise=1
meas tran t_amp when v(amp_on)=$&half_high rise=1
meas tran t_buck when v(buck_on)=$&half_high rise=1
if t_en < 0
  let errors = errors + 1
end
if t_bias < 0
  let errors = errors + 1
end
if t_amp < 0
  let errors = errors + 1
end
if t_buck < 0
  let errors = errors + 1
end
let t_bias_ns = (t_bias - t_en) * 1e9
let t_amp_ns = (t_amp - t_en) * 1e9
let t_buck_ns = (t_buck - t_en) * 1e9

* RELEASE ORDER
* Bias within three cycles of EN, then the op-amp 8 cycles and the buck 16 cycles
* after the bias, each within half a cycle.
if t_bias <= t_en
  let errors = errors + 1
end
if t_bias - t_en > 3 * cycle
  let errors = errors + 1
end
if abs(t_amp - t_bias - 8 * cycle) > cycle / 2
  let errors = errors + 1
end
if abs(t_buck - t_bias - 16 * cycle) > cycle / 2
  let errors = errors + 1
end

* POWER-UP BEFORE EN
let peak_bias = 100
let peak_amp = 100
let peak_buck = 100
meas tran peak_bias max v(bias_on) from=0 to=55n
meas tran peak_amp max v(amp_on) from=0 to=55n
meas tran peak_buck max v(buck_on) from=0 to=55n
if peak_bias > low_limit
  let errors = errors + 1
end
if peak_amp > low_limit
  let errors = errors + 1
end
if peak_buck > low_limit
  let errors = errors + 1
end
let peak_powerup = peak_bias
if peak_amp > peak_powerup
  let peak_powerup = peak_amp
end
if peak_buck > peak_powerup
  let peak_powerup = peak_buck
end
let peak_powerup_mv = peak_powerup * 1e3

* LEVELS AFTER EN FALLS WITH CLK STOPPED
let bias_on_down = 100
let amp_on_down = 100
let buck_on_down = 100
let bias_off_down = -100
let amp_off_down = -100
let buck_off_down = -100
meas tran bias_on_down find v(bias_on) at=620n
meas tran amp_on_down find v(amp_on) at=620n
meas tran buck_on_down find v(buck_on) at=620n
meas tran bias_off_down find v(bias_off) at=620n
meas tran amp_off_down find v(amp_off) at=620n
meas tran buck_off_down find v(buck_off) at=620n
if bias_on_down > low_limit
  let errors = errors + 1
end
if amp_on_down > low_limit
  let errors = errors + 1
end
if buck_on_down > low_limit
  let errors = errors + 1
end
if bias_off_down < high_limit
  let errors = errors + 1
end
if amp_off_down < high_limit
  let errors = errors + 1
end
if buck_off_down < high_limit
  let errors = errors + 1
end

* SECOND WAKE
* Every enable must be released again before VDDL falls, or the check below
* would pass on enables that were never high.
let bias_on_again = -100
let amp_on_again = -100
let buck_on_again = -100
meas tran bias_on_again find v(bias_on) at=1.095u
meas tran amp_on_again find v(amp_on) at=1.095u
meas tran buck_on_again find v(buck_on) at=1.095u
if bias_on_again < high_limit
  let errors = errors + 1
end
if amp_on_again < high_limit
  let errors = errors + 1
end
if buck_on_again < high_limit
  let errors = errors + 1
end

* LEVELS AFTER VDDL FALLS WITH EN HIGH
let bias_on_lost = 100
let amp_on_lost = 100
let buck_on_lost = 100
let bias_off_lost = -100
let amp_off_lost = -100
let buck_off_lost = -100
meas tran bias_on_lost find v(bias_on) at=1.9u
meas tran amp_on_lost find v(amp_on) at=1.9u
meas tran buck_on_lost find v(buck_on) at=1.9u
meas tran bias_off_lost find v(bias_off) at=1.9u
meas tran amp_off_lost find v(amp_off) at=1.9u
meas tran buck_off_lost find v(buck_off) at=1.9u
if bias_on_lost > low_limit
  let errors = errors + 1
end
if amp_on_lost > low_limit
  let errors = errors + 1
end
if buck_on_lost > low_limit
  let errors = errors + 1
end
if bias_off_lost < high_limit
  let errors = errors + 1
end
if amp_off_lost < high_limit
  let errors = errors + 1
end
if buck_off_lost < high_limit
  let errors = errors + 1
end

* TIME TO CLEAR AFTER VDDL STARTS TO FALL
let t_bias_lost = -1
let t_amp_lost = -1
let t_buck_lost = -1
meas tran t_bias_lost when v(bias_on)=$&half_high fall=1 from=1.1u
meas tran t_amp_lost when v(amp_on)=$&half_high fall=1 from=1.1u
meas tran t_buck_lost when v(buck_on)=$&half_high fall=1 from=1.1u
if t_bias_lost < 0
  let errors = errors + 1
end
if t_amp_lost < 0
  let errors = errors + 1
end
if t_buck_lost < 0
  let errors = errors + 1
end
let t_lost = t_bias_lost
if t_amp_lost > t_lost
  let t_lost = t_amp_lost
end
if t_buck_lost > t_lost
  let t_lost = t_buck_lost
end
let t_vddl_loss_ns = (t_lost - 1.1u) * 1e9

print t_bias_ns t_amp_ns t_buck_ns peak_powerup_mv t_vddl_loss_ns errors
.endc
.end
