pd: whole modulator held in power-down
.include $ROOT/cells/etsm.spice
.include $ROOT/benches/board.inc

* STIMULUS
* EN stays low and CLK is stopped, so only leakage may flow.
Venv env_src 0 0.8
Ven en_src 0 0
Vclk clk_src 0 0

* PA LOAD
Rpa pa 0 20
Cpa pa 0 100p

.save i(vvdd) i(vpvdd) v(pa)
.tran 2n 3u uic

.control
set num_threads=1
run

* SUPPLY CURRENT OVER THE LAST MICROSECOND
let i_supply = -i(vvdd) - i(vpvdd)
meas tran i_mean avg i_supply from=2u to=3u
meas tran out_max max v(pa) from=2u to=3u
let idd_ua = i_mean * 1e6
let out_pd_mv = out_max * 1e3
print idd_ua out_pd_mv
.endc
.end
