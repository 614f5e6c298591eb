track: whole modulator on the 10 MHz envelope
.include $ROOT/cells/etsm.spice
.include $ROOT/tests/cases/envelope_10mhz.spice
.include $ROOT/benches/board.inc

* STIMULUS
Xenvelope target env_src envelope_10mhz
Ven en_src 0 PWL(0 0 100n 0 100.5n {vddl})
Vclk clk_src 0 PULSE(0 {vddl} 10n 0.5n 0.5n 12n 25n)

* PA LOAD
Vload pa pa_load 0
Rpa pa_load 0 20
Cpa pa_load 0 100p

.save v(pa) v(target) v(vdd_board) v(pvdd_board) i(vamp) i(vload) i(vvdd) i(vpvdd)
.tran 1n 6u uic

.control
set num_threads=1
run

* TRACKING, CURRENT AND EFFICIENCY OVER ONE PERIOD
let error = v(pa) - v(target)
let p_load = v(pa) * i(vload)
let p_supply = -v(vdd_board) * i(vvdd) - v(pvdd_board) * i(vpvdd)
meas tran error_rms rms error from=2u to=6u
meas tran amp_rms rms i(vamp) from=2u to=6u
meas tran load_rms rms i(vload) from=2u to=6u
meas tran load_mean avg p_load from=2u to=6u
meas tran supply_mean avg p_supply from=2u to=6u

let err_rms_mv = error_rms * 1e3
let opamp_irms_pct = 100 * amp_rms / load_rms
let eff_pct = 100 * load_mean / supply_mean
let p_load_mw = load_mean * 1e3
print err_rms_mv opamp_irms_pct eff_pct p_load_mw
.endc
.end
