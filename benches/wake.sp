wake: whole modulator waking to a 1.6 V target
.include $ROOT/cells/etsm.spice
.include $ROOT/benches/board.inc

* STIMULUS
Venv env_src 0 0.8
Ven en_src 0 PWL(0 0 100n 0 100.5n {vddl})
Vclk clk_src 0 PULSE(0 {vddl} 10n 0.5n 0.5n 12n 25n)

* PA LOAD
Rpa pa 0 20
Cpa pa 0 100p

.save v(pa)
.tran 1n 2.6u uic

.control
set num_threads=1
run

* LAST EXIT FROM THE 20 MV BAND
* An output still outside the band at the end reports the length of the run.
let deviation = abs(v(pa) - 1.6)
let last = length(deviation) - 1
if deviation[last] > 0.02
  let t_wake_ns = (time[last] - 100e-9) * 1e9
else
  meas tran t_exit when deviation=0.02 cross=last
  let t_wake_ns = (t_exit - 100e-9) * 1e9
end
let out_final_v = v(pa)[last]
print t_wake_ns out_final_v
.endc
.end
