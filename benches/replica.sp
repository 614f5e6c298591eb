replica: replica-to-output current ratio at the hysteresis thresholds
.option num_threads=1

* SUPPLY AND ENABLES
Vvdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb enb_src 0 0
Renb enb_src enb 1k
Rithp vdd ithp 160k
Rithn vdd ithn 160k

* BLOCKS
Xbias en enb ib_amp ib_comp ib_zcd vdd 0 bias
Xamp env out_pin node sw isense_amp ib_amp en enb vdd 0 opamp
Vsense isense_amp isense 0
Xcomp isense node ithp ithn ib_comp q qb en enb vdd 0 hyscomp
Rzcd_load vdd ib_zcd 100k

* OUTPUT
* The op-amp current is forced by a DC current at the output beside the PA load, and the
* switching node sits at the output voltage as it does through the inductor at DC.
Venv env_src 0 0.8
Renv env_src env 50
Vout out_pin node 0
Rpa node 0 20
Cpa node 0 100p
Iforce node 0 0
Vsw sw 0 1.6

.control
set num_threads=1
let worst = 0
set misses = 0
foreach vout 0.5 1.6 2.5
  foreach iout 15e-3 -15e-3
    let venv = $vout / 2
    let iforce = $iout - $vout / 20
    alter venv dc = venv
    alter vsw dc = $vout
    alter iforce dc = iforce
    op

    * OPERATING POINT CHECK
    * The op-amp current includes its own divider, 0.1 to 0.5 mA, which the replica sees too.
    let out_error_mv = 1000*(v(node) - $vout)
    let iop_ma = 1000*i(vout)
    let iop_miss_ma = iop_ma - 1000*$iout
    echo "point out=$vout iout=$iout out_error_mv=$&out_error_mv iop_ma=$&iop_ma"
    if abs(out_error_mv) > 10 | abs(iop_miss_ma) > 2
      echo "operating point missed at out=$vout iout=$iout"
      let count = $misses + 1
      set misses = $&count
    end

    let ratio_error = abs(100 * i(vsense) / i(vout) - 1)
    if ratio_error > worst
      let worst = ratio_error
    end
    echo "point out=$vout iout=$iout ratio_error=$&ratio_error"
  end
end

* A point off its operating point withholds the figure, so the row fails.
if $misses > 0
  echo "$misses operating points missed, no ratio figure"
else
  let ratio_err_pct = 100 * worst
  print ratio_err_pct
end
.endc
.end
