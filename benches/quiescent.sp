quiescent: whole modulator enabled with the load removed
.include $ROOT/cells/etsm.spice
.include $ROOT/benches/board.inc
.param vddl_start=20n

* STIMULUS
Venv env_src 0 0.8
Ven en_src 0 PWL(0 0 100n 0 100.5n {vddl})
Vclk clk_src 0 PULSE(0 {vddl} 10n 0.5n 0.5n 12n 25n)

* NO LOAD
* The PA is removed, so the node carries only the wiring to it.
Rpa pa 0 1g

.save i(vvdd) i(vpvdd) i(vvddl) v(vdd_board) v(pvdd_board) v(vddl_board) v(pa) v(sw)
.tran 1n 3.5u uic

.control
set num_threads=1
run
write quiescent.raw

* POWER FROM EVERY SUPPLY OVER 2 US AFTER WAKE
let p_supply = -v(vdd_board) * i(vvdd) - v(pvdd_board) * i(vpvdd) - v(vddl_board) * i(vvddl)
meas tran p_mean avg p_supply from=1.5u to=3.5u
meas tran out_mean avg v(pa) from=1.5u to=3.5u
let p_mw = p_mean * 1e3
let out_mean_v = out_mean
print p_mw out_mean_v
.endc
.end
