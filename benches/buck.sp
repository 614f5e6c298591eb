buck: dead-time generator, gate drivers and power stage switching the inductor
.option num_threads=1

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

.save v(pg) v(ng) v(sw) v(pvdd_board) v(rail_p) v(sw_p) v(sw_n) i(Vpvdd) i(Vload)
* A 10 ps step limit avoids a timestep failure on the switch edges at ss_hot.
.tran 10p 600n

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
print dead_min_ns dead_max_ns edge_ns ron_p_ohm ron_n_ohm ipvdd_ma iload_ma
.endc
.end
