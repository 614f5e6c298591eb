# REAL-NUMBER MODEL
source scripts/modelfit.tcl

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_results {text} {
    set results {}
    foreach {- name value} [regexp -all -inline {result (\w+) = (\S+)} $text] { dict set results $name $value }
    return $results
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}
}

set params tests/cases/model_typical.params
set model_image $scratch/model_tb.vvp
lassign [run_tool iverilog -g2012 -o $model_image model/etsm.sv tests/model_tb.sv] status text
check model_tb_compiles [expr {$status == 0}] $text

proc model_case {name {path ""}} {
    global model_image params
    if {$path eq ""} { set path $params }
    run_tool vvp -n $model_image +model_params=$path +case=$name
}

proc param_value {name} {
    global params
    foreach line [split [read_file $params] "\n"] {
        if {[lindex $line 0] eq $name} { return [lindex $line 1] }
    }
    error "$params lacks $name"
}

# Gain 2 at DC, and the op-amp sources the 80 mA of the 20 ohm load.
lassign [model_case dc] status text
set results [model_results $text]
check model_dc_runs [expr {$status == 0}] $text
check model_dc_gain [expr {$status == 0 && [near [dict get $results out] 1.6 0.003]}] $text
check model_dc_current_sign [expr {$status == 0 && [near [dict get $results i_amp] [expr {[dict get $results out] / 20.0}] 0.01]}] $text

# The error at 5 MHz is that of the loop fitted to the block bench: 0.1 V / |1 + T|, with the
# buck off, so the inductor carries nothing and drops out of the load. The op-amp sources the
# whole 80 mA, past the sourcing point, so the loop is that point's.
lassign [model_case sine] status text
set results [model_results $text]
set ::model_load {20.0 100e-12 1e3 3.14}
set loop [list [param_value gbw_source_hz] [param_value pole1_source_hz] [param_value pole2_source_hz] [param_value ro_source_ohm]]
lassign [c_add {1.0 0.0} [loop_gain 5e6 $loop]] re im
set expected [expr {0.1 / hypot($re, $im)}]
set ::model_load {20.0 100e-12 1e-6 3.14}
check model_sine_error [expr {$status == 0 && [near [dict get $results error_amplitude] $expected 0.05]}] \
    "model [dict get $results error_amplitude], loop $expected"

# Inductor slopes in each phase against the voltage across the coil over 1 uH.
lassign [model_case slopes] status text
set results [model_results $text]
check model_slopes_run [expr {$status == 0 && [dict size $results] == 4}] $text
if {[dict size $results] == 4} {
    check model_slope_p [expr {[dict get $results slope_p] > 0 && [near [dict get $results slope_p] [dict get $results expected_p] 0.02]}] $text
    check model_slope_n [expr {[dict get $results slope_n] < 0 && [near [dict get $results slope_n] [dict get $results expected_n] 0.02]}] $text
}

# Without a load the detector parks the buck after OUT's first rise.
lassign [model_case park] status text
set results [model_results $text]
check model_park_runs [expr {$status == 0}] $text
check model_park_switched [expr {$status == 0 && [dict get $results p_edges] >= 1}] $text
check model_park_off [expr {$status == 0 && [dict get $results switch_on_ns] == 0 && [dict get $results i_ind_unloaded] == 0}] $text
check model_park_holds [expr {$status == 0 && [near [dict get $results out_unloaded] 1.6 0.003]}] $text

# Supply power with the buck off: VDD times the quiescent and the sourced current.
lassign [model_case energy] status text
set results [model_results $text]
set expected [expr {[param_value vdd] * ([param_value iq_a] + [dict get $results i_amp])}]
check model_energy [expr {$status == 0 && [near [dict get $results power] $expected 0.005]}] "$text expected $expected"

# PARAMETER FILE
# A missing, unknown, repeated or garbled parameter and a missing file each stop the model.
set good [read_file $params]
write_text $scratch/params_missing.txt [regsub -line {^e_cycle_j.*$} $good ""]
write_text $scratch/params_unknown.txt "$good\nslew_vus 200\n"
write_text $scratch/params_twice.txt "$good\nvdd 3.3\n"
write_text $scratch/params_garbled.txt [regsub -line {^ro_ohm.*$} $good "ro_ohm twenty"]
write_text $scratch/params_negative.txt [regsub -line {^ro_ohm.*$} $good "ro_ohm -19.7"]
foreach {case message} {missing lacks unknown "unknown parameter" twice twice garbled "not 'name value'" negative "out of range"} {
    lassign [model_case dc $scratch/params_$case.txt] status text
    check model_params_$case [expr {$status != 0 && [string match "*$message*" $text] && ![string match "*result*" $text]}] $text
}
lassign [model_case dc $scratch/params_none.txt] status text
check model_params_no_file [expr {$status != 0 && [string match "*cannot read*" $text]}] $text

# BLOCK FIGURES
write_text $scratch/figures.log "Doing analysis\nthr_p_ma = 1.47e+01\niq_ma = 8.2\nthr_p_ma = 15.0\nvector = 1 2\n"
set figures [read_figures $scratch/figures.log]
check read_figures_last [expr {[dict get $figures thr_p_ma] == 15.0 && [dict get $figures iq_ma] == 8.2}] $figures
check read_figures_missing [catch {figure $figures delay_ns "the comparator bench"}]
write_text $scratch/figures_garbled.log "delay_ns = fast\n"
check read_figures_garbled [catch {read_figures $scratch/figures_garbled.log}]
check read_figures_no_file [catch {read_figures $scratch/no_such.log}]

# RESPONSES
proc response_file {path rows} {
    set text " frequency loop_re loop_im\n"
    foreach row $rows { append text "$row\n" }
    write_text $path $text
}
set rows {}
for {set i 0} {$i < 30} {incr i} { lappend rows "[expr {1e5 * pow(10, $i / 10.0)}] 1.0 -0.5" }
response_file $scratch/response_good.txt $rows
check read_response_good [expr {[llength [read_response $scratch/response_good.txt]] == 30}]
response_file $scratch/response_garbled.txt [lreplace $rows 4 4 "1.0e6 nan -0.5"]
check read_response_garbled [catch {read_response $scratch/response_garbled.txt}]
response_file $scratch/response_back.txt [lreplace $rows 4 4 "1e3 1.0 -0.5"]
check read_response_back [catch {read_response $scratch/response_back.txt}]
response_file $scratch/response_short.txt [lrange $rows 0 5]
check read_response_short [catch {read_response $scratch/response_short.txt}]
check read_response_no_file [catch {read_response $scratch/no_such.txt}]

# FITS
# A loop and a feed-forward of known parameters come back from their own responses.
set known {2.0e8 1.2e5 6.0e8 8.0}
set rows {}
for {set i 0} {$i <= 35} {incr i} {
    set frequency [expr {1e5 * pow(10, $i / 10.0)}]
    lappend rows [list $frequency [loop_gain $frequency $known]]
}
lassign [fit_loop $rows] fitted misfit
set close 1
foreach value $fitted expected $known { if {![near $value $expected 0.02]} { set close 0 } }
check fit_loop_known [expr {$close && $misfit < 0.01}] "fitted $fitted, misfit $misfit"

set known_feed {0.008 0.005 1.5e7 1.0e6}
set rows {}
for {set i 0} {$i <= 20} {incr i} {
    set frequency [expr {5e6 * pow(10, $i / 20.0)}]
    lappend rows [list $frequency [ripple_transfer $frequency $known $known_feed]]
}
lassign [fit_feedforward $rows $known] fitted misfit
set close 1
foreach value [lrange $fitted 0 2] expected [lrange $known_feed 0 2] { if {![near $value $expected 0.05]} { set close 0 } }
check fit_feedforward_known [expr {$close && $misfit < 0.01}] "fitted $fitted, misfit $misfit"

# The feed-forward is its capacitive share far above its corners.
lassign [feedforward {0.0 1e12} 0.01 0.005 1e7 1e6] re im
check feedforward_high [expr {abs($re - 0.01) < 1e-4 && abs($im) < 1e-3}] "$re $im"

# AGREEMENT
check agreement_known [expr {abs([agreement_pct 40.0 50.0] - 20.0) < 1e-9}]
check agreement_over [expr {abs([agreement_pct 60.0 50.0] - 20.0) < 1e-9}]
check agreement_under_other_order [expr {abs([agreement_pct 50.0 60.0] - 100.0 / 6.0) < 1e-9}]
check agreement_garbled [catch {agreement_pct 40.0 fast}]
check agreement_zero [catch {agreement_pct 40.0 0.0}]

# MODEL OUTPUT
set figures [model_figures "model_err_rms_mv = 36.1\nmodel_opamp_irms_pct = 18.6\nmodel_eff_pct = 63.1\n"]
check model_figures_known [expr {[dict get $figures model_err_rms_mv] == 36.1 && [dict get $figures model_eff_pct] == 63.1}]
check model_figures_missing [catch {model_figures "model_err_rms_mv = 36.1\nmodel_eff_pct = 63.1\n"}]
check model_figures_garbled [catch {model_figures "model_err_rms_mv = x\nmodel_opamp_irms_pct = 18.6\nmodel_eff_pct = 63.1\n"}]

# COMMAND
# Outside signoff, or with a wrong mode, the bench stops before any simulation.
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] { unset env($name) }
lassign [run_tool tclsh scripts/model.tcl run] status text
check model_command_outside_signoff [expr {$status != 0 && [string match "*SIGNOFF_DIR is not set*" $text]}] $text
lassign [run_tool tclsh scripts/model.tcl fit] status text
check model_command_wrong_mode [expr {$status != 0 && [string match "*usage*" $text]}] $text
array set env $saved
