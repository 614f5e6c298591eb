pd: whole modulator held in power-down
.include $ROOT/cells/etsm.spice
.include $ROOT/benches/board.inc
.param vddl_start=1u

* STIMULUS
* EN stays low and CLK is stopped, so only leakage may flow. VDDL comes 1 us after
* VDD and PVDD, and nothing may switch meanwhile.
Venv env_src 0 0.8
Ven en_src 0 0
Vclk clk_src 0 0

* PA LOAD
Rpa pa 0 20
Cpa pa 0 100p

.save i(vvdd) i(vpvdd) v(pa) v(sw) v(vddl) v(xetsm.amp_on) v(xetsm.buck_on)
.tran 2n 3u uic

.control
set num_threads=1
run
write pd.raw

* SUPPLY CURRENT OVER THE LAST MICROSECOND
let i_supply = -i(vvdd) - i(vpvdd)
meas tran i_mean avg i_supply from=2u to=3u
let idd_ua = i_mean * 1e6

* PEAKS OVER THE WHOLE RUN
meas tran out_max max v(pa) from=0 to=3u
meas tran sw_max max v(sw) from=0 to=3u
let out_peak_mv = out_max * 1e3
let sw_peak_v = sw_max
print idd_ua out_peak_mv sw_peak_v
.endc
.end
