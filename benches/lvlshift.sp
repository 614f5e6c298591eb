lvlshift: 1.2 V to 3.3 V enable shifter and VDDL-valid detector, delay, static current, power-up and VDDL loss
.option num_threads=1

* SUPPLIES
* The detector has its own VDD source, so its current is told apart from the shifter's.
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vvdd_det vdd_det 0 {vdd}

* NORMAL OPERATION
* A sequencer output of about 1 kohm with 0.2 ns edges.
Vin in_src 0 PWL(0 0 20n 0 20.2n {vddl} 70n {vddl} 70.2n 0)
Rin in_src in 1k
Xvalid vddl valid validb vdd_det 0 vddlvalid
Xshift in out outb valid validb vddl vdd 0 lvlshift

* LOADS
* The heaviest enable pair of the modulator (op-amp and comparator), gates and wire.
* valid and validb also carry the other two shifters and their wire.
Cout out 0 71f
Xwire_out out 0 cparasitic c=60f
Coutb outb 0 52f
Xwire_outb outb 0 cparasitic c=60f
Cvalid valid 0 10f
Cvalidb validb 0 25f
Xwire_valid valid 0 cparasitic c=20f
Xwire_validb validb 0 cparasitic c=20f

* VDDL ABSENT
* VDD ramps up in 1 us with VDDL held at 0 V.
Vvdd_slow vdd_slow 0 PWL(0 0 1u {vdd})
Vvddl_off vddl_off 0 0
Rin_off in_off 0 1k
Xvalid_off vddl_off valid_off validb_off vdd_slow 0 vddlvalid
Xshift_off in_off out_off outb_off valid_off validb_off vddl_off vdd_slow 0 lvlshift
Cout_off out_off 0 131f
Coutb_off outb_off 0 112f

* VDDL 20 NS AFTER VDD
* VDD ramps in 20 ns and VDDL from 20 to 40 ns, as on the board at power-on.
Vvdd_fast vdd_fast 0 PWL(0 0 20n {vdd})
Vvddl_fast vddl_fast 0 PWL(0 0 20n 0 40n {vddl})
Rin_fast in_fast 0 1k
Xvalid_fast vddl_fast valid_fast validb_fast vdd_fast 0 vddlvalid
Xshift_fast in_fast out_fast outb_fast valid_fast validb_fast vddl_fast vdd_fast 0 lvlshift
Cout_fast out_fast 0 131f
Coutb_fast outb_fast 0 112f

* VDDL 1 US AFTER VDD
Vvddl_late vddl_late 0 PWL(0 0 1u 0 1.02u {vddl})
Rin_late in_late 0 1k
Xvalid_late vddl_late valid_late validb_late vdd_fast 0 vddlvalid
Xshift_late in_late out_late outb_late valid_late validb_late vddl_late vdd_fast 0 lvlshift
Cout_late out_late 0 131f
Coutb_late outb_late 0 112f

* VDDL LOST WITH THE INPUT HIGH
* VDDL falls to 0 V in 100 ns from 300 ns, and the input, a cell on VDDL, falls with it.
Vvddl_loss vddl_loss 0 PWL(0 {vddl} 300n {vddl} 400n 0)
Rin_loss vddl_loss in_loss 1k
Vvdd_loss vdd_loss 0 {vdd}
Xvalid_loss vddl_loss valid_loss validb_loss vdd_loss 0 vddlvalid
Xshift_loss in_loss out_loss outb_loss valid_loss validb_loss vddl_loss vdd_loss 0 lvlshift
Cout_loss out_loss 0 131f
Coutb_loss outb_loss 0 112f

.save v(vdd) v(vddl) v(in) v(out) v(outb) v(out_off) v(outb_off) v(out_fast) v(out_late)
+ v(out_loss) v(outb_loss) i(Vvdd) i(Vvddl) i(Vvdd_det)
.tran 0.1n 1.3u

.control
set num_threads=1
run

* DELAY
let half_low = v(vddl)[0] / 2
let half_high = v(vdd)[0] / 2
meas tran t_rise trig v(in) val=$&half_low rise=1 targ v(out) val=$&half_high rise=1
meas tran t_fall trig v(in) val=$&half_low fall=1 targ v(out) val=$&half_high fall=1
if t_rise > t_fall
  let tpd_ns = t_rise * 1e9
else
  let tpd_ns = t_fall * 1e9
end

* STATIC CURRENT
* The shifter from both supplies, averaged with in high and then with in low,
* and the detector alone with VDDL present.
let isupply = abs(i(Vvdd)) + abs(i(Vvddl))
meas tran i_high avg isupply from=50n to=68n
meas tran i_low avg isupply from=150n to=1.3u
if i_high > i_low
  let istat_na = i_high * 1e9
else
  let istat_na = i_low * 1e9
end
let idetect = -i(Vvdd_det)
meas tran i_detect avg idetect from=150n to=1.3u
let idet_na = i_detect * 1e9

* OUTPUT WITHOUT VDDL
meas tran out_end find v(out_off) at=1.2u
meas tran outb_end find v(outb_off) at=1.2u
let out_novddl_v = out_end
let outb_novddl_v = outb_end

* OUTPUT PEAKS ON THE POWER-UP RAMPS
meas tran fast_peak max v(out_fast) from=0 to=1.3u
meas tran late_peak max v(out_late) from=0 to=1.3u
let out_ramp_peak_mv = fast_peak * 1e3
let out_late_peak_mv = late_peak * 1e3

* VDDL LOSS
* Time from the start of the VDDL fall to the output at half VDD.
meas tran t_lost when v(out_loss)=$&half_high fall=1
let t_loss_ns = (t_lost - 300e-9) * 1e9
meas tran out_lost find v(out_loss) at=1.29u
meas tran outb_lost find v(outb_loss) at=1.29u
let out_loss_v = out_lost
let outb_loss_v = outb_lost

print tpd_ns istat_na idet_na out_novddl_v outb_novddl_v out_ramp_peak_mv out_late_peak_mv
print t_loss_ns out_loss_v outb_loss_v
.endc
.end
