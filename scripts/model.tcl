# Runs the real-number model at one corner with parameters from block simulations there.
# Usage: tclsh scripts/model.tcl run|agreement
# run: block simulations and the model, which prints its own tracking figures.
# agreement: the same, the 20 MHz envelope on the model, and the transistor track deck
# cut at 2.5 us, against which the model's tracking error is compared.
# signoff starts it in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.

set root [pwd]
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# DECKS
# A bench deck with the corner's header and the cells in place of its own, as signoff
# composes its decks. The project's own includes are read in, with $ROOT pointing at the
# project. ngspice lowers the case of a co-simulation's path, so each one is reached through
# a link in the run folder.
proc expand {path depth} {
    if {$depth > 8} { fail "$path: includes nest too deep" }
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set lines {}
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> inner]} {
            lappend lines "* from $inner" {*}[expand [file join $::root $inner] [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc compose {deck folder {edits {}}} {
    set lines [expand $deck 0]
    set text [join [lrange $lines 1 end] "\n"]
    foreach {old new count} $edits {
        set found [expr {([string length $text] - [string length [string map [list $old ""] $text]]) / [string length $old]}]
        if {$found != $count} { fail "$deck holds '$old' $found times, not $count" }
        set text [string map [list $old $new] $text]
    }
    set text [string map [list {$ROOT} $::root] $text]
    file mkdir $folder
    set index 0
    foreach {match path} [regexp -all -inline {sim_args=\["([^"]+)"\]} $text] {
        if {![file exists $path]} { fail "$deck co-simulates $path, which is not built" }
        set link [file join $folder cosim$index]
        file delete $link
        file link -symbolic $link $path
        set text [string map [list $match "sim_args=\[\"cosim$index\"\]"] $text]
        incr index
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::header"
    puts $channel ".include $::netlist"
    puts $channel $text
    close $channel
}

proc simulate {name deck {edits {}}} {
    set folder [file join $::run_dir $name]
    compose $deck $folder $edits
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}]} {
        fail "ngspice stopped on $deck, see $log"
    }
    # ngspice runs on without a co-simulation that it cannot load
    if {[catch {open $log r} channel]} { fail "cannot read $log" }
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Unable to open input file|mismatched XSPICE).*$} $text line]} {
        fail "$deck ran without its logic: $line"
    }
    if {[catch {read_figures $log} figures]} { fail $figures }
    return $figures
}

proc need {figures names source} {
    set values {}
    foreach name $names {
        if {[catch {figure $figures $name $source} value]} { fail $value }
        lappend values $value
    }
    return $values
}

# MODEL
proc run_model {name params target from_ns to_ns} {
    set wave [file join $::run_dir $name.txt]
    set command [list vvp -n [file join $::run_dir model.vvp] +model_params=$params \
        +target=[file join $::root $target] +from_ns=$from_ns +to_ns=$to_ns +wave=$wave]
    if {[catch {exec {*}$command 2>@1} output]} { fail "the model stopped on $target:\n$output" }
    set channel [open [file join $::run_dir $name.log] w]
    puts $channel $output
    close $channel
    if {[catch {model_figures $output} figures]} { fail $figures }
    return $figures
}

if {$argc != 1 || [lindex $argv 0] ni {run agreement}} { fail "usage: tclsh scripts/model.tcl run|agreement" }
set mode [lindex $argv 0]
set run_dir [setting SIGNOFF_DIR]
# The decks' includes name the project as $ROOT, which ngspice reads from the environment.
set env(ROOT) $root
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set corner [setting SIGNOFF_CORNER]
set vdd [setting SIGNOFF_VDD]
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "missing tool: $tool" }
}

# BLOCK SIMULATIONS
lassign [need [simulate loop benches/model/loop.sp] {out_error_mv iq_ma isource_max_ma isink_max_ma} "the loop bench"] \
    out_error_mv iq_ma isource_ma isink_ma
if {abs($out_error_mv) > 10} { fail "the loop bench missed its operating point by $out_error_mv mV" }
# A fit that misses its response by more than about 35% RMS (0.3 neper) is no model of it.
foreach point {sink idle source} {
    if {[catch {fit_loop [read_response [file join $run_dir loop loop_gain_$point.txt]]} result]} { fail $result }
    lassign $result loops($point) misfits($point)
    if {$misfits($point) > 0.3} { fail "the loop fit at $point misses its response by $misfits($point) neper RMS" }
}
if {[catch {fit_feedforward [read_response [file join $run_dir loop ripple_transfer.txt]] $loops(idle)} result]} { fail $result }
lassign $result feed feed_misfit
if {$feed_misfit > 0.3} { fail "the feed-forward fit misses its response by $feed_misfit neper RMS" }

lassign [need [simulate comparator benches/model/comparator.sp] {thr_p_ma thr_n_ma delay_ns} "the comparator bench"] \
    thr_p_ma thr_n_ma comp_delay_ns
lassign [need [simulate buck benches/buck.sp] {dead_min_ns dead_max_ns ron_p_ohm ron_n_ohm loss_mw iload_ma drive_delay_ns} "the buck bench"] \
    dead_min_ns dead_max_ns ron_p_ohm ron_n_ohm loss_mw iload_ma drive_delay_ns
lassign [need [simulate zcd benches/zcd.sp] {trip_typ_ma izcd_ua} "the detector bench"] zcd_trip_ma izcd_ua

# SWITCHING ENERGY
# The buck bench switches at 16 MHz into 1.6 V. Its stage loss less the conduction loss of
# its load current is the loss of one cycle.
set duty [expr {1.6 / $vdd}]
set conduction_mw [expr {1e-3 * $iload_ma * $iload_ma * ($duty * $ron_p_ohm + (1.0 - $duty) * $ron_n_ohm)}]
set e_cycle_j [expr {($loss_mw - $conduction_mw) * 1e-3 * 62.5e-9}]
if {$e_cycle_j < 0} { fail "the buck bench's loss, $loss_mw mW, is below its conduction loss, $conduction_mw mW" }

# PARAMETERS
set params [file join $run_dir model.params]
set channel [open $params w]
puts $channel "# Model parameters at $corner, from the block simulations in this folder."
lassign $loops(sink) gbw_sink pole1_sink pole2_sink ro_sink
lassign $loops(idle) gbw pole1 pole2 ro
lassign $loops(source) gbw_source pole1_source pole2_source ro_source
lassign $feed ff_cap ff_res ff_corner ff_block
foreach {name value} [list \
    vdd $vdd gain 2 loop_current_a 0.03 \
    gbw_sink_hz $gbw_sink pole1_sink_hz $pole1_sink pole2_sink_hz $pole2_sink ro_sink_ohm $ro_sink \
    gbw_hz $gbw pole1_hz $pole1 pole2_hz $pole2 ro_ohm $ro \
    gbw_source_hz $gbw_source pole1_source_hz $pole1_source pole2_source_hz $pole2_source ro_source_ohm $ro_source \
    ff_cap $ff_cap ff_res $ff_res ff_corner_hz $ff_corner ff_block_hz $ff_block \
    iq_a [expr {1e-3 * $iq_ma + 1e-6 * $izcd_ua}] isource_a [expr {1e-3 * $isource_ma}] isink_a [expr {1e-3 * $isink_ma}] \
    thr_p_a [expr {1e-3 * $thr_p_ma}] thr_n_a [expr {1e-3 * $thr_n_ma}] \
    comp_delay_ns $comp_delay_ns drive_delay_ns $drive_delay_ns dead_ns [expr {($dead_min_ns + $dead_max_ns) / 2.0}] \
    ron_p_ohm $ron_p_ohm ron_n_ohm $ron_n_ohm zcd_trip_a [expr {1e-3 * $zcd_trip_ma}] e_cycle_j $e_cycle_j] {
    puts $channel [format "%-15s %.6g" $name $value]
}
close $channel
foreach point {sink idle source} {
    puts [format "loop_fit_misfit_$point = %.4f" $misfits($point)]
}
puts [format "feedforward_fit_misfit = %.4f" $feed_misfit]

# MODEL RUNS
set sources [list model/etsm.sv model/etsm_tb.sv rtl/seq.sv]
if {[catch {exec iverilog -g2012 -o [file join $run_dir model.vvp] {*}$sources 2>@1} output]} {
    fail "the model does not compile:\n$output"
}

if {$mode eq "run"} {
    set figures [run_model model_10mhz $params tests/cases/envelope_10mhz.spice 1500 3500]
    puts [format "err_rms_mv = %.3f" [dict get $figures model_err_rms_mv]]
    puts [format "opamp_irms_pct = %.3f" [dict get $figures model_opamp_irms_pct]]
    puts [format "eff_pct = %.3f" [dict get $figures model_eff_pct]]
    exit 0
}

set model [run_model model_10mhz $params tests/cases/envelope_10mhz.spice 1500 2500]
set stretch [run_model model_20mhz $params tests/cases/envelope_20mhz.spice 1500 3500]

# TRANSISTORS
# The track deck itself, stopped at 2.5 us and measured from 1.5 us.
set transistors [simulate track benches/track.sp {{.tran 1n 3.5u uic} {.tran 1n 2.5u uic} 1 {to=3.5u} {to=2.5u} 6}]
lassign [need $transistors {err_rms_mv} "the track deck"] track_err_mv

if {[catch {agreement_pct [dict get $model model_err_rms_mv] $track_err_mv} agreement]} { fail $agreement }
puts [format "model_err_rms_mv = %.3f" [dict get $model model_err_rms_mv]]
puts [format "track_err_rms_mv = %.3f" $track_err_mv]
puts [format "agreement_pct = %.3f" $agreement]
puts [format "err_rms_20mhz_mv = %.3f" [dict get $stretch model_err_rms_mv]]
