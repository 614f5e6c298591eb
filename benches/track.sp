track: whole modulator on the 10 MHz envelope
.include $ROOT/cells/etsm.spice
.include $ROOT/tests/cases/envelope_10mhz.spice
.include $ROOT/benches/board.inc
.param vddl_start=20n

* STIMULUS
Xenvelope target env_src envelope_10mhz
Ven en_src 0 PWL(0 0 100n 0 100.5n {vddl})
Vclk clk_src 0 PULSE(0 {vddl} 10n 0.5n 0.5n 12n 25n)

* PA LOAD
Vload pa pa_load 0
Rpa pa_load 0 20
Cpa pa_load 0 100p

.save v(pa) v(target) v(sw) v(pvdd) v(vdd_board) v(pvdd_board) i(vamp) i(vload) i(vvdd) i(vpvdd)
.tran 1n 3.5u uic

.control
set num_threads=1
run
write track.raw

* TRACKING, CURRENT AND EFFICIENCY OVER ONE PERIOD
let error = v(pa) - v(target)
let p_load = v(pa) * i(vload)
let p_supply = -v(vdd_board) * i(vvdd) - v(pvdd_board) * i(vpvdd)
meas tran error_rms rms error from=1.5u to=3.5u
meas tran amp_rms rms i(vamp) from=1.5u to=3.5u
meas tran load_rms rms i(vload) from=1.5u to=3.5u
meas tran load_mean avg p_load from=1.5u to=3.5u
meas tran supply_mean avg p_supply from=1.5u to=3.5u
meas tran pvdd_pp pp v(pvdd) from=1.5u to=3.5u

let err_rms_mv = error_rms * 1e3
let opamp_irms_pct = 100 * amp_rms / load_rms
let eff_pct = 100 * load_mean / supply_mean
let p_load_mw = load_mean * 1e3
let pvdd_bounce_mv = pvdd_pp * 1e3
print err_rms_mv opamp_irms_pct eff_pct p_load_mw pvdd_bounce_mv

* WINDOW FOR THE LAG FIT
* OUT and the target at 1 ns steps, read by scripts/lagfit.tcl after the run.
linearize v(pa) v(target)
set wr_singlescale
set wr_vecnames
wrdata track_window.txt v(pa) v(target)
.endc
.end
