lvlshift: 1.2 V to 3.3 V enable shifter, delay, static current and output without VDDL
.option num_threads=1

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}

* STIMULUS
* A sequencer output of about 1 kohm with 0.2 ns edges.
Vin in_src 0 PWL(0 0 20n 0 20.2n {vddl} 70n {vddl} 70.2n 0)
Rin in_src in 1k
Xshift in out outb vddl vdd 0 lvlshift

* LOADS
* Enable inputs of the next blocks and their wiring.
Cout out 0 100f
Coutb outb 0 100f

* VDDL ABSENT
* VDD ramps up with VDDL held at 0 V.
Vvdd_ramp vdd_ramp 0 PWL(0 0 1u {vdd})
Vvddl_off vddl_off 0 0
Rin_off in_off 0 1k
Xshift_off in_off out_off outb_off vddl_off vdd_ramp 0 lvlshift
Cout_off out_off 0 100f
Coutb_off outb_off 0 100f

.save v(vdd) v(vddl) v(in) v(out) v(outb) v(out_off) v(outb_off) v(vdd_ramp) i(Vvdd) i(Vvddl)
.tran 0.1n 1.2u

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
* Both supplies, averaged with in high and then with in low.
let isupply = abs(i(Vvdd)) + abs(i(Vvddl))
meas tran i_high avg isupply from=50n to=68n
meas tran i_low avg isupply from=150n to=1.2u
if i_high > i_low
  let istat_na = i_high * 1e9
else
  let istat_na = i_low * 1e9
end

* OUTPUT WITHOUT VDDL
meas tran out_end find v(out_off) at=1.2u
meas tran outb_end find v(outb_off) at=1.2u
let out_novddl_v = out_end
let outb_novddl_v = outb_end
print tpd_ns istat_na out_novddl_v outb_novddl_v
.endc
.end
