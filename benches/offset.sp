Op-amp offset referred to ENV, closed loop at ENV 0.8 V with the PA load and inductor
.option num_threads=1

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* TARGET THROUGH 50 OHM
VENV envsource 0 dc 0.8
RENV envsource env 50

XDUT env amp amp sw isense ib en enb vdd 0 opamp

* OP-AMP CURRENT
* Measured between the OUT pin and the PA node, so the divider's own 0.3 mA is left out.
VAMP amp out 0

* PA LOAD
RLOAD out 0 20
CLOAD out 0 100p

* INDUCTOR FROM A DC SOURCE
* The inductor carries the whole 80 mA load, which is beyond the op-amp's 60 mA and is
* the buck's in operation, so the op-amp's DC current is near zero.
VSW sw 0 dc {1.6 + 0.08*3.14}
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
op

* SOURCE BEHIND THE INDUCTOR
* The offset moves OUT, and each mV at OUT moves the op-amp current by about 0.37 mA through
* the inductor's 3.14 ohm, so the source is set again from the OUT that the first point gave.
let vsw = v(out)*(1 + 3.14/20)
alter VSW dc = $&vsw
op

let iop_ma = 1000*i(VAMP)
let out_error_mv = 1000*(v(out) - 1.6)
let offset_mv = 1000*(v(out)/2 - v(env))
let divider_mv = 1000*(v(out)/2 - v(xdut.fb))
let amp_mv = 1000*(v(xdut.fb) - v(env))
set iop_ma = $&iop_ma
set out_error_mv = $&out_error_mv
set offset_mv = $&offset_mv
set divider_mv = $&divider_mv
set amp_mv = $&amp_mv
let out_low = v(out)
set out_low = $&out_low

* LOOP CHECK
* The inductor alone holds OUT near 1.6 V, so a dead op-amp would pass the current and
* voltage tests below. A 10 mV step on ENV must move OUT by twice as much.
alter VENV dc = 0.81
op
let gain = (v(out) - $out_low)/0.01
set gain = $&gain
echo "operating point: op-amp current $iop_ma mA, out error $out_error_mv mV, gain $gain"

* OPERATING POINT CHECK
* A failed operating point falls back to a transient one, which can leave the loop
* elsewhere, so a run off its point prints no offset and the row fails.
if abs($iop_ma) > 2 | abs($out_error_mv) > 50 | abs($gain - 2) > 0.1
  echo "operating point missed, no offset figure"
else
  echo "iop_ma = $iop_ma"
  echo "offset_mv = $offset_mv"
  echo "divider_mv = $divider_mv"
  echo "amp_mv = $amp_mv"
end
.endc
.end
