startup: beta-multiplier bias from the zero state, enable step and slow supply ramp
.option num_threads=1

* ENABLE STEP
* The cell and its loads have separate supplies, so iq counts the cell alone.
Vdd_step vdd_step 0 {vdd}
Vload_step load_step 0 {vdd}
* Enabled at 20 ns and disabled again at 1.2 us for the off current. The
* disable edge is 5 ns because a 1 ns edge can stop the run on a timestep failure.
Ven_step en_step_src 0 PWL(0 0 20n 0 21n {vdd} 1.2u {vdd} 1.205u 0)
Venb_step enb_step_src 0 PWL(0 {vdd} 20n {vdd} 21n 0 1.2u 0 1.205u {vdd})
Ren_step en_step_src en_step 1k
Renb_step enb_step_src enb_step 1k
Xbias_step en_step enb_step amp_step comp_step zcd_step vdd_step 0 bias
Vamp_step load_step amp_load_step 0
Vcomp_step load_step comp_load_step 0
Vzcd_step load_step zcd_load_step 0
XLA_step amp_step amp_step amp_load_step load_step sg13_hv_pmos w=10u l=1u ng=1
XLC_step comp_step comp_step comp_load_step load_step sg13_hv_pmos w=10u l=1u ng=1
XLZ_step zcd_step zcd_step zcd_load_step load_step sg13_hv_pmos w=10u l=1u ng=1
* wire estimates, about 300 um to each consumer
XWA_step amp_step 0 cparasitic c=30f
XWC_step comp_step 0 cparasitic c=30f
XWZ_step zcd_step 0 cparasitic c=30f

* SUPPLY RAMP
* Enable follows the supply, so the bias is enabled all along.
Vdd_ramp vdd_ramp 0 PWL(0 0 100u {vdd})
Ven_ramp en_ramp_src 0 PWL(0 0 100u {vdd})
Ren_ramp en_ramp_src en_ramp 1k
Renb_ramp enb_ramp 0 1k
Xbias_ramp en_ramp enb_ramp amp_ramp comp_ramp zcd_ramp vdd_ramp 0 bias
Vamp_ramp vdd_ramp amp_load_ramp 0
XLA_ramp amp_ramp amp_ramp amp_load_ramp vdd_ramp sg13_hv_pmos w=10u l=1u ng=1
XLC_ramp comp_ramp comp_ramp vdd_ramp vdd_ramp sg13_hv_pmos w=10u l=1u ng=1
XLZ_ramp zcd_ramp zcd_ramp vdd_ramp vdd_ramp sg13_hv_pmos w=10u l=1u ng=1
XWA_ramp amp_ramp 0 cparasitic c=30f
XWC_ramp comp_ramp 0 cparasitic c=30f
XWZ_ramp zcd_ramp 0 cparasitic c=30f

.save v(vdd_step) v(en_step) v(vdd_ramp) i(Vamp_step) i(Vcomp_step) i(Vzcd_step) i(Vamp_ramp) i(Vdd_step) i(Vload_step)

.control
set num_threads=1

* STEP FROM THE ZERO STATE
* The final value is taken at 1.1 us, before the bias is disabled again.
tran 0.2n 2u uic
let iout = i(Vamp_step)
meas tran ifinal find i(Vamp_step) at=1.1u
meas tran icomp find i(Vcomp_step) at=1.1u
meas tran izcd find i(Vzcd_step) at=1.1u
let ibias_ua = ifinal * 1e6
let ibias_comp_ua = icomp * 1e6
let ibias_zcd_ua = izcd * 1e6
let iq_all = -i(Vdd_step)
meas tran iq avg iq_all from=0.9u to=1.1u
let iq_ua = iq * 1e6
let half = v(vdd_step)[0] / 2
meas tran t_enable when v(en_step)=$&half rise=1

* A bias that ends below half its nominal 10 uA never started, and reports the
* whole 1.1 us window.
if ifinal < 5e-6
  let t_step_ns = 1.1e3
else
  let deviation = abs(iout / ifinal - 1) * (time lt 1.1e-6)
  meas tran t_settle when deviation=0.05 cross=last
  let t_step_ns = (t_settle - t_enable) * 1e9
end

* OFF CURRENT
* Cell and loads together, 0.6 us after the disable.
let ioff_all = abs(i(Vdd_step)) + abs(i(Vload_step))
meas tran ioff avg ioff_all from=1.8u to=2u
let ioff_na = ioff * 1e9

* SLOW SUPPLY RAMP
tran 20n 101u uic
let iout = i(Vamp_ramp)
let last = length(iout) - 1
let ifinal = iout[last]
let v95 = 0.95 * v(vdd_ramp)[last]
meas tran t_supply when v(vdd_ramp)=$&v95 rise=1
if ifinal < 5e-6
  let t_ramp_ns = time[last] * 1e9
else
  let deviation = abs(iout / ifinal - 1)
  meas tran t_settle when deviation=0.05 cross=last
  let t_ramp_ns = (t_settle - t_supply) * 1e9
  if t_ramp_ns < 0
    let t_ramp_ns = 0
  end
end

* WORSE OF THE TWO
* The step results live in the first transient's plot.
let t_step_ns = tran1.t_step_ns
let ibias_ua = tran1.ibias_ua
let ibias_comp_ua = tran1.ibias_comp_ua
let ibias_zcd_ua = tran1.ibias_zcd_ua
let iq_ua = tran1.iq_ua
let ioff_na = tran1.ioff_na
let t_start_ns = t_step_ns
if t_ramp_ns > t_step_ns
  let t_start_ns = t_ramp_ns
end
print t_start_ns t_step_ns t_ramp_ns ibias_ua ibias_comp_ua ibias_zcd_ua iq_ua ioff_na
.endc
.end
