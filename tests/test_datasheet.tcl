# DATASHEET
source scripts/datasheet.tcl

proc datasheet_case {name text} {
    global scratch
    set path [file join $scratch datasheet_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc datasheet_rejects {name script} {
    check datasheet_rejects_$name [catch {uplevel 1 $script} message] $message
}

# Console: a missed row is a result, and the exit status and commit are read.
set console [datasheet::console tests/cases/datasheet_console.log]
check datasheet_console_status [expr {[dict get $console status] == 1 && [dict get $console commit] eq "9efefd3"}] $console
check datasheet_console_rows [expr {[dict get $console rows] eq {loop_ugb {missed 45.5} loop_pm {met 51.25}}}] $console

set text [read_file tests/cases/datasheet_console.log]
datasheet_rejects console_missing { datasheet::console $scratch/datasheet_nothing.log }
datasheet_rejects console_no_status { datasheet::console [datasheet_case no_status.log [string map {"exit status 1, commit 9efefd3" ""} $text]] }
datasheet_rejects console_status_2 { datasheet::console [datasheet_case status_2.log [string map {"exit status 1" "exit status 2"} $text]] }
datasheet_rejects console_failed_without_miss { datasheet::console [datasheet_case no_miss.log [string map {missed met} $text]] }
datasheet_rejects console_not_measured { datasheet::console [datasheet_case void.log [string map {
    "row loop_pm, met on the schematic: 51.25 deg (at least 50) at ss_hot"
    "row loop_pm, not measured: 1 of 1 runs gave no value: at ss_hot, ngspice: Error: Transient op failed"} $text]] }
datasheet_rejects console_unread_row { datasheet::console [datasheet_case unread.log [string map {"45.5 MHz" "fast MHz"} $text]] }
datasheet_rejects console_no_row { datasheet::console [datasheet_case no_row.log "exit status 0, commit 9efefd3\n"] }

# Figures of a deck.
set figures [datasheet::figures tests/cases/datasheet_stab.log {ugb_mhz pm_deg}]
check datasheet_figures [expr {[dict get $figures ugb_mhz] == 45.5 && [dict get $figures pm_deg] == 51.25}] $figures
set text [read_file tests/cases/datasheet_stab.log]
set figures [datasheet::figures [datasheet_case measure.log "error_rms           =  3.49390e-02 from=  1.50000e-06 to=  3.50000e-06\neff_pct = 6.533433e+01\n"] {eff_pct}]
check datasheet_figures_beside_a_measure [expr {[dict get $figures eff_pct] == 65.33433}] $figures
datasheet_rejects figures_error { datasheet::figures [datasheet_case error.log "Error: no such vector v(pa)\n$text"] {ugb_mhz} }
datasheet_rejects figures_missing_file { datasheet::figures $scratch/datasheet_nothing.log {ugb_mhz} }
datasheet_rejects figures_missing_name { datasheet::figures tests/cases/datasheet_stab.log {eff_pct} }
datasheet_rejects figures_twice { datasheet::figures [datasheet_case twice.log "$text$text"] {ugb_mhz} }
datasheet_rejects figures_nan { datasheet::figures [datasheet_case nan.log [string map {4.550000e+01 nan} $text]] {ugb_mhz} }
datasheet_rejects figures_stopped { datasheet::figures [datasheet_case stopped.log "doAnalyses: TRAN:  Timestep too small\n$text"] {ugb_mhz} }

# Stab points: the least UGB and the least phase margin are found in either order.
set points [datasheet::stab_points tests/cases/datasheet_stab.log]
check datasheet_stab_count [expr {[llength $points] == 4}] $points
set worst_ugb [datasheet::least $points ugb]
set worst_pm [datasheet::least $points pm]
check datasheet_stab_least_ugb [expr {[dict get $worst_ugb out] eq "0.5" && [dict get $worst_ugb current] eq "0"}] $worst_ugb
check datasheet_stab_least_pm [expr {[dict get $worst_pm out] eq "1.6" && [dict get $worst_pm current] eq "-0.06"}] $worst_pm
set reversed [datasheet::stab_points [datasheet_case stab_reversed.log [join [lreverse [split $text "\n"]] "\n"]]]
check datasheet_stab_reversed_ugb [expr {[dict get [datasheet::least $reversed ugb] ugb] == 45.5}] $reversed
check datasheet_stab_reversed_pm [expr {[dict get [datasheet::least $reversed pm] pm] == 51.25}] $reversed
check datasheet_stab_sourcing [expr {[datasheet::load_words 0.06] eq "sourcing 60 mA" && [datasheet::load_words -0.06] eq "sinking 60 mA"}]
datasheet_rejects stab_garbled { datasheet::stab_points [datasheet_case stab_garbled.log [string map {"pm 60.4 deg" "pm nan deg"} $text]] }
datasheet_rejects stab_cut { datasheet::stab_points [datasheet_case stab_cut.log [string map {"ugb 90.1 MHz, pm 60.4 deg" "ugb 90.1 MHz"} $text]] }
datasheet_rejects stab_none { datasheet::stab_points [datasheet_case stab_none.log "ugb_mhz = 45.5\n"] }
datasheet_rejects stab_missing { datasheet::stab_points $scratch/datasheet_nothing.log }

# wrdata tables.
set rows [datasheet::table tests/cases/datasheet_loop.txt {frequency loopdb loopph}]
check datasheet_table_rows [expr {[llength $rows] == 12 && [lindex $rows 4 0] == 1e6 && [lindex $rows 4 1] == 0 && [lindex $rows end 2] == -90}] $rows
set text [read_file tests/cases/datasheet_loop.txt]
datasheet_rejects table_missing { datasheet::table $scratch/datasheet_nothing.txt {frequency loopdb loopph} }
datasheet_rejects table_header { datasheet::table tests/cases/datasheet_loop.txt {frequency loopph loopdb} }
datasheet_rejects table_garbled { datasheet::table [datasheet_case loop_garbled.txt [string map {-5.0000000000e+01 nan?} $text]] {frequency loopdb loopph} }
datasheet_rejects table_short_row { datasheet::table [datasheet_case loop_short_row.txt [string map {" -5.0000000000e+01 " " "} $text]] {frequency loopdb loopph} }
datasheet_rejects table_back { datasheet::table [datasheet_case loop_back.txt [string map {3.1622776602e+09 3.1622776602e+02} $text]] {frequency loopdb loopph} }
datasheet_rejects table_few { datasheet::table tests/cases/datasheet_loop.txt {frequency loopdb loopph} 100 }

# Tracking rows: microseconds, and OUT above its target is a positive error in mV.
set window {}
for {set index 0} {$index <= 40} {incr index} {
    lappend window [list [expr {$index * 1e-7}] [expr {1.6 + 0.02}] 1.6]
}
set track [datasheet::track_rows $window 1.5e-6 3.5e-6]
check datasheet_track_window [expr {[llength $track] == 21 && abs([lindex $track 0 0] - 1.5) < 1e-9 && abs([lindex $track end 0] - 3.5) < 1e-9}] [lindex $track 0]
check datasheet_track_error [expr {abs([lindex $track 0 3] - 20.0) < 1e-9}] [lindex $track 0]
datasheet_rejects track_uncovered { datasheet::track_rows $window 5e-6 6e-6 }

# The cells that a run took from their layout.
set opamp ".subckt opamp env out sense sw isense ib en enb vdd vss\n.ends\n"
set bias "* bias\n.subckt bias en enb ib_amp ib_comp ib_zcd vdd vss\n.ends\n"
check datasheet_extracted_opamp [expr {[datasheet::extracted_cells [datasheet_case extracted.spice "* opamp, extracted by the project\n* opamp\n$opamp$bias"]] eq "opamp"}]
check datasheet_extracted_none [expr {[datasheet::extracted_cells [datasheet_case schematic.spice "* opamp\n$opamp$bias"]] eq ""}]
datasheet_rejects extracted_no_opamp { datasheet::extracted_cells [datasheet_case no_opamp.spice $bias] }
datasheet_rejects extracted_missing { datasheet::extracted_cells $scratch/datasheet_nothing.spice }

# The script stops with a message on a missing or incomplete run folder.
file delete -force $scratch/datasheet_runs
file mkdir $scratch/datasheet_runs $scratch/datasheet_doc
file copy tests/cases/datasheet_console.log $scratch/datasheet_runs/track.tt.log
foreach {name arguments} [list \
        no_runs [list $scratch/datasheet_nothing $scratch/datasheet_doc] \
        no_run_folder [list $scratch/datasheet_runs $scratch/datasheet_doc] \
        no_arguments {}] {
    lassign [run_tool tclsh scripts/datasheet.tcl {*}$arguments] status text
    check datasheet_script_rejects_$name [expr {$status != 0 && [string match "datasheet: *" $text]}] $text
}
check datasheet_script_writes_nothing [expr {[glob -nocomplain $scratch/datasheet_doc/*] eq ""}]
