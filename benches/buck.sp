buck: dead-time generator, gate drivers and power stage switching the inductor
* Gear at reltol 1e-4 as in the whole-modulator decks, so the time points
* counted here are the ones those decks will spend on the buck edges.
.option num_threads=1 method=gear reltol=1e-4

* SUPPLIES AND PACKAGE
Vpvdd pvdd_board 0 {vdd}
Lpvdd pvdd_board pvdd_pin 0.3n
Rpvdd pvdd_pin pvdd 20m
Lpvss 0 pvss_pin 0.3n
Rpvss pvss_pin pvss 20m

* CONTROL INPUTS
* q is the comparator's 3.3 V latch output at 16 MHz. Its duty puts about
* 100 mA into the 1.6 V load at every supply.
Vq q_src 0 PULSE(0 {vdd} 5n 0.3n 0.3n {62.5n*2.0/vdd} 62.5n)
Rq q_src q 500
Ven en_src 0 {vdd}
Ren en_src en 1k
Rzero zero 0 1k

* SWITCH CHAIN
Xdead q zero en pg ng pdrv ndrv pvdd pvss deadtime
Xdrive_p pdrv pg pvdd pvss gatedrv
Xdrive_n ndrv ng pvdd pvss gatedrv
Xpower pg ng sw pvdd pvss powerstage
Xdecap pvdd pvss decap
* wire estimates, about 300 um from the drivers to the switch gates and back to the sense
XWP pg pvss cparasitic c=60f
XWN ng pvss cparasitic c=60f
XWPD pdrv pvss cparasitic c=20f
XWND ndrv pvss cparasitic c=20f
XWS sw pvss cparasitic c=250f

* INDUCTOR AND LOAD
* The op-amp holds the output at 1.6 V, so the load is a source here. It
* starts below ground while the NMOS switch is on, so the inductor starts
* near its working current instead of waiting several L/R times.
Lsw sw sw_pkg 0.3n
Lbuck sw_pkg buck_mid 1u
Rbuck buck_mid load 3.14
Vload load 0 PWL(0 -0.3 5n -0.3 5.5n 1.6)

* ON RESISTANCE
* Separate stages held on, each carrying 125 mA from an ideal source.
Vsupply_p rail_p 0 {vdd}
Rgate_p gate_p 0 1k
Xpower_p gate_p 0 sw_p rail_p 0 powerstage
Iload_p sw_p 0 125m
Vsupply_n rail_n 0 {vdd}
Rgate_n rail_n gate_n 1k
Xpower_n rail_n gate_n sw_n rail_n 0 powerstage
Iload_n rail_n sw_n 125m

.save v(q) v(pg) v(ng) v(sw) v(sw_pkg) v(pvdd) v(pvss) v(pvdd_board) v(rail_p) v(sw_p) v(sw_n) i(Vpvdd) i(Vload)
.tran 1n 600n

.control
set num_threads=1
run

* DEAD TIME
* A switch is off with its gate within 20% of its off rail and on past it.
let vsupply = v(pvdd_board)[0]
let v_low = 0.2 * vsupply
let v_high = 0.8 * vsupply
meas tran t_ng_off when v(ng)=$&v_low fall=1 td=400n
meas tran t_pg_on when v(pg)=$&v_high fall=1 td=400n
meas tran t_pg_off when v(pg)=$&v_high rise=1 td=400n
meas tran t_ng_on when v(ng)=$&v_low rise=1 td=400n
let dead_pon = (t_pg_on - t_ng_off) * 1e9
let dead_non = (t_ng_on - t_pg_off) * 1e9
let dead_min_ns = dead_pon
let dead_max_ns = dead_non
if dead_pon > dead_non
  let dead_min_ns = dead_non
  let dead_max_ns = dead_pon
end

* POWER GATE EDGES
let v10 = 0.1 * vsupply
let v90 = 0.9 * vsupply
meas tran pg_fall trig v(pg) val=$&v90 fall=1 td=400n targ v(pg) val=$&v10 fall=1 td=400n
meas tran pg_rise trig v(pg) val=$&v10 rise=1 td=400n targ v(pg) val=$&v90 rise=1 td=400n
meas tran ng_fall trig v(ng) val=$&v90 fall=1 td=400n targ v(ng) val=$&v10 fall=1 td=400n
meas tran ng_rise trig v(ng) val=$&v10 rise=1 td=400n targ v(ng) val=$&v90 rise=1 td=400n
let edge_ns = pg_fall
if pg_rise > edge_ns
  let edge_ns = pg_rise
end
if ng_fall > edge_ns
  let edge_ns = ng_fall
end
if ng_rise > edge_ns
  let edge_ns = ng_rise
end
let edge_ns = edge_ns * 1e9

* ON RESISTANCE
let drop_p = v(rail_p) - v(sw_p)
meas tran v_drop_p avg drop_p from=500n to=600n
meas tran v_drop_n avg v(sw_n) from=500n to=600n
let ron_p_ohm = v_drop_p / 0.125
let ron_n_ohm = v_drop_n / 0.125

* SUPPLY AND INDUCTOR CURRENT
* Averaged over the last two switching periods.
let ipvdd = -i(Vpvdd)
meas tran ipvdd_avg avg ipvdd from=475n to=600n
meas tran iload_avg avg i(Vload) from=475n to=600n
let ipvdd_ma = ipvdd_avg * 1e3
let iload_ma = iload_avg * 1e3

* STAGE LOSS
* Supply power less the power that leaves through the SW pin, over four periods.
let p_out = v(sw_pkg) * i(Vload)
meas tran p_out_avg avg p_out from=350n to=600n
meas tran ipvdd_4 avg ipvdd from=350n to=600n
let loss_mw = (vsupply * ipvdd_4 - p_out_avg) * 1e3

* SUPPLY BOUNCE
let vrail = v(pvdd) - v(pvss)
meas tran vrail_max max vrail from=350n to=600n
meas tran vrail_min min vrail from=350n to=600n
let pvdd_bounce_mv = (vrail_max - vrail_min) * 1e3

* SUPPLY SETTLING
* Last time after each switch edge that the rail is more than 20 mV from
* its level 10 to 15 ns later.
let v_mid = 0.5 * vsupply
meas tran t_sw_rise when v(sw)=$&v_mid rise=1 td=400n
meas tran t_sw_fall when v(sw)=$&v_mid fall=1 td=400n
let rise_end = t_sw_rise + 10n
let rise_stop = t_sw_rise + 15n
let fall_end = t_sw_fall + 10n
let fall_stop = t_sw_fall + 15n
meas tran vrail_after_rise avg vrail from=$&rise_end to=$&rise_stop
meas tran vrail_after_fall avg vrail from=$&fall_end to=$&fall_stop
let rise_window = (time ge t_sw_rise) and (time le rise_end)
let fall_window = (time ge t_sw_fall) and (time le fall_end)
let rise_off = abs(vrail - vrail_after_rise) gt 0.02
let fall_off = abs(vrail - vrail_after_fall) gt 0.02
let settle_rise = vecmax(rise_window * rise_off * (time - t_sw_rise))
let settle_fall = vecmax(fall_window * fall_off * (time - t_sw_fall))
let pvdd_settle_ns = settle_rise * 1e9
if settle_fall > settle_rise
  let pvdd_settle_ns = settle_fall * 1e9
end

* DRIVE DELAY
* From the comparator's latch to SW while the PMOS switch turns off, when the inductor
* current swings SW at once. The rising edge adds the dead time.
meas tran t_q_fall when v(q)=$&v_mid fall=1 td=400n
let drive_delay_ns = (t_sw_fall - t_q_fall) * 1e9

* TIME POINTS
* Accepted points over the last four switching periods.
let cycle_window = (time ge 350n) and (time le 600n)
let points_per_cycle = mean(cycle_window) * length(cycle_window) / 4

print dead_min_ns dead_max_ns edge_ns ron_p_ohm ron_n_ohm ipvdd_ma iload_ma loss_mw
print pvdd_bounce_mv pvdd_settle_ns points_per_cycle drive_delay_ns
.endc
.end
