model loop: op-amp loop gain at OUT 1.6 V and zero op-amp current, quiescent current and output current limits
.option num_threads=1

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* TARGET THROUGH 50 OHM
VENV envsource 0 dc 0.8
RENV envsource env 50

XDUT env amp sense sw isense ib en enb vdd 0 opamp

* TIAN PROBE
VPROBE amp sense dc 0 ac 0
IPROBE 0 amp dc 0 ac 0
VAMP amp out 0

* PA LOAD
RLOAD out 0 20
CLOAD out 0 100p

* INDUCTOR FROM A DC SOURCE
* 1.6 V over the 20 ohm load is 80 mA, so this source leaves the op-amp idle.
VSW sw 0 dc 1.8512 ac 0
LBUCK sw coil 1u
RBUCK coil out 3.14

* BIAS AND CONVEYOR
Xbias en enb ib ib_comp ib_zcd vdd 0 bias
Rzcd_load vdd ib_zcd 100k
Rithp vdd ithp 160k
Rithn vdd ithn 160k
Xcomp isense out ithp ithn ib_comp q qb en enb vdd 0 hyscomp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IDLE POINT
op
let out_error_mv = 1000*(v(out) - 1.6)
let idle_ma = 1000*i(VAMP)
let iq_ma = -1000*i(VDD)
print out_error_mv idle_ma iq_ma

* LOOP GAIN AT THREE OP-AMP CURRENTS
* Idle, then sourcing and sinking 30 mA, where the class-AB stage is stiffer. The source
* behind the inductor sets the op-amp's current, and the operating point is checked as in
* the stab bench.
foreach iop 0.03 -0.03 0
  set name = loop_gain_idle.txt
  if $iop > 0
    set name = loop_gain_source.txt
  end
  if $iop < 0
    set name = loop_gain_sink.txt
  end
  let vsw = 1.6 + (0.08 - $iop)*3.14
  alter VSW dc = $&vsw
  op
  let iop_miss_ma = 1000*(i(VAMP) - $iop)
  let point_error_mv = 1000*(v(out) - 1.6)
  if abs(iop_miss_ma) > 2 | abs(point_error_mv) > 10
    echo "operating point missed at op-amp current $iop A"
    quit 1
  end
  alter @VPROBE[acmag] = 1
  ac dec 20 100k 2g
  set voltage_plot = $curplot
  alter @VPROBE[acmag] = 0
  alter @IPROBE[acmag] = 1
  ac dec 20 100k 2g
  set current_plot = $curplot
  alter @IPROBE[acmag] = 0
  let ip11 = {$voltage_plot}.i(VPROBE)
  let ip12 = {$current_plot}.i(VPROBE)
  let vp1 = {$voltage_plot}.v(amp)
  let vp2 = {$current_plot}.v(amp)
  let loop = -1/(1 - 1/(2*(ip11*vp2 - vp1*ip12) + vp1 + ip12))
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata $name loop_re loop_im
  destroy all
end

* RIPPLE TRANSFER
* From the switching node to OUT in closed loop, feed-forward included.
alter @VSW[acmag] = 1
ac dec 20 100k 2g
let ripple_re = real(v(out))
let ripple_im = imag(v(out))
wrdata ripple_transfer.txt ripple_re ripple_im
alter @VSW[acmag] = 0

* CURRENT LIMITS
* The inductor source is moved until the op-amp must source, then sink, 1 A at OUT 1.6 V,
* far past its stage, so the current that it gives is its limit.
alter VSW dc = 1.8512 - 1.0*3.14
op
let isource_max_ma = 1000*i(VAMP)
print isource_max_ma
alter VSW dc = 1.8512 + 1.0*3.14
op
let isink_max_ma = -1000*i(VAMP)
print isink_max_ma
.endc
.end
