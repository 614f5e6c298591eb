wake: whole modulator waking to a 1.6 V target
.include $ROOT/cells/etsm.spice
.include $ROOT/benches/board.inc
.param vddl_start=20n

* STIMULUS
Venv env_src 0 0.8
Ven en_src 0 PWL(0 0 100n 0 100.5n {vddl})
Vclk clk_src 0 PULSE(0 {vddl} 10n 0.5n 0.5n 12n 25n)

* PA LOAD
Rpa pa 0 20
Cpa pa 0 100p

.save v(pa) v(sw) v(vdd_board) v(xetsm.bias_on) v(xetsm.amp_on) v(xetsm.buck_on)
.tran 1n 1.6u uic

.control
set num_threads=1
run
write wake.raw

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

* OUT OVER THE LAST 300 NS
* The centre of this span carries the offset and its width the ripple.
meas tran out_min min v(pa) from=1.3u to=1.6u
meas tran out_max max v(pa) from=1.3u to=1.6u
let out_low_mv = 1000*(out_min - 1.6)
let out_high_mv = 1000*(out_max - 1.6)

* BUCK RELEASE AGAINST OUT
* The op-amp must have lifted OUT to its target before the comparator may switch.
let half = v(vdd_board)[last] / 2
meas tran t_amp when v(xetsm.amp_on)=half rise=1 td=100n
meas tran t_buck when v(xetsm.buck_on)=half rise=1 td=100n
meas tran t_out_up when v(pa)=1.58 rise=1 td=100n
meas tran out_at_buck find v(pa) at=t_buck
let t_amp_ns = (t_amp - 100e-9) * 1e9
let t_buck_ns = (t_buck - 100e-9) * 1e9
let t_out_up_ns = (t_out_up - 100e-9) * 1e9
let buck_margin_ns = t_buck_ns - t_out_up_ns
let out_at_buck_v = out_at_buck
print t_wake_ns out_final_v out_low_mv out_high_mv t_amp_ns t_buck_ns t_out_up_ns buck_margin_ns out_at_buck_v

* WAVEFORMS
* At the simulator's own time points, so the spikes at the switch edges are kept.
set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(pa) v(sw) v(xetsm.bias_on) v(xetsm.amp_on) v(xetsm.buck_on)
.endc
.end
