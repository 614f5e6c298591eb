Op-amp loop gain with the PA load, inductor and feed-forward, nine operating points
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

* OP-AMP CURRENT
* Measured between the OUT pin and the PA node, so the divider current is not counted.
VAMP amp out 0

* PA LOAD
RLOAD out 0 20
CLOAD out 0 100p

* INDUCTOR FROM A DC SOURCE
* The source behind the inductor sets the inductor current, and so the op-amp current.
VSW sw 0 dc 2.0
LBUCK sw coil 1u
RBUCK coil out 3.14

* BIAS AND CONVEYOR
* The comparator's conveyor holds the replica drains at the voltage of OUT.
Xbias en enb ib ib_comp ib_zcd vdd 0 bias
Rzcd_load vdd ib_zcd 100k
Rithp vdd ithp 160k
Rithn vdd ithn 160k
Xcomp isense out ithp ithn ib_comp q qb en enb vdd 0 hyscomp

.control
set num_threads=1
set worst_ugb = 1e6
set worst_pm = 360
set misses = 0
set wr_singlescale
set wr_vecnames

foreach venv 0.25 0.8 1.25
  foreach iop -0.06 0 0.06
    let vout = 2*$venv
    let vsw = vout + (vout/20 - $iop)*3.14
    alter VENV dc = $venv
    alter VSW dc = $&vsw

    * OPERATING POINT CHECK
    * A failed operating point falls back to a transient one, which can leave the loop
    * elsewhere, so OUT and the op-amp current are checked before the loop is read.
    alter @VPROBE[acmag] = 0
    alter @IPROBE[acmag] = 0
    op
    let out_error_mv = 1000*(v(out) - vout)
    let iop_ma = 1000*i(VAMP)
    let iop_miss_ma = iop_ma - 1000*$iop
    echo "point out $&vout V, op-amp current $iop A: out error $&out_error_mv mV, op-amp current $&iop_ma mA"
    if abs(out_error_mv) > 10 | abs(iop_miss_ma) > 2
      echo "operating point missed at out $&vout V, op-amp current $iop A"
      let count = $misses + 1
      set misses = $&count
    end

    * LOOP GAIN
    alter @VPROBE[acmag] = 1
    alter @IPROBE[acmag] = 0
    ac dec 40 10k 3g
    alter @VPROBE[acmag] = 0
    alter @IPROBE[acmag] = 1
    ac dec 40 10k 3g

    let ip11 = ac1.i(VPROBE)
    let ip12 = ac2.i(VPROBE)
    let vp1 = ac1.v(amp)
    let vp2 = ac2.v(amp)
    let loop = -1/(1 - 1/(2*(ip11*vp2 - vp1*ip12) + vp1 + ip12))
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)

    * a crossing that is not found leaves zero, so the point fails
    let fu = 0
    let phu = -180
    meas ac fu when loopdb=0 fall=1
    meas ac phu find loopph when loopdb=0 fall=1
    let ugb = fu/1e6
    let pm = 180 + phu
    echo "point out $&vout V, op-amp current $iop A: ugb $&ugb MHz, pm $&pm deg"
    wrdata loop_out{$&vout}_{$iop}.txt loopdb loopph
    if ugb < $worst_ugb
      set worst_ugb = $&ugb
    end
    if pm < $worst_pm
      set worst_pm = $&pm
    end
    destroy all
  end
end

* A point off its operating point withholds both figures, so the rows fail.
if $misses > 0
  echo "$misses operating points missed, no loop figures"
else
  let ugb_mhz = $worst_ugb
  let pm_deg = $worst_pm
  print ugb_mhz
  print pm_deg
end
.endc
.end
