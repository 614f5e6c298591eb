# CROSSED TABLE
proc crossed_run {folder bench corner console time {log ""}} {
    set stem [file join $folder $bench.$corner]
    foreach {suffix text} [list log $console time $time] {
        set channel [open $stem.$suffix w]
        puts $channel $text
        close $channel
    }
    if {$log ne ""} {
        file mkdir [file join $stem spec $bench $corner]
        set channel [open [file join $stem spec $bench $corner run.log] w]
        puts $channel $log
        close $channel
    }
}

# Console output as signoff sim writes it, with its closing line.
proc crossed_console {bench corner figures rows} {
    set lines [list "$bench $corner: $figures"]
    foreach row $rows { lappend lines "row [lindex $row 0], [lindex $row 1] on the schematic: [lindex $row 2] ([lindex $row 3]) at $corner" }
    lappend lines "Not a sign-off. Schematic of opamp, bias, hyscomp; runs in build/crossed/$bench.$corner/spec"
    return [join $lines "\n"]
}

proc table_line {text first} {
    foreach line [split $text "\n"] {
        if {[string match "$first *" $line]} { return $line }
    }
    return ""
}

proc crossed_table {folder benches corners name} {
    lassign [run_tool tclsh scripts/crossed_table.tcl $folder $benches $corners $folder/$name] status text
    return [list $status [read_file $folder/$name]]
}

set folder $scratch/crossed
file delete -force $folder
file mkdir $folder

# A clean run, a missed row, a run that signoff voided, and no run. The voided run printed
# a figure after its error, which must not show.
crossed_run $folder stab hot [crossed_console stab hot "ugb_mhz=72.5, pm_deg=55.1" \
        {{loop_ugb met "72.5 MHz" "at least 60"} {loop_pm met "55.1 deg" "at least 50"}}] \
    "10.5 0.5" "fu                  =  7.25e+07\nugb_mhz = 7.2500000000e+01\npm_deg = 5.5100000000e+01"
crossed_run $folder stab cold [crossed_console stab cold "ugb_mhz=45.25, pm_deg=61" \
        {{loop_ugb missed "45.25 MHz" "at least 60"} {loop_pm met "61 deg" "at least 50"}}] \
    "Command exited with non-zero status 1\n20.0 1.0" "ugb_mhz = 4.5250000000e+01\npm_deg = 6.1000000000e+01"
crossed_run $folder stab skew [join {
        "stab skew: ngspice: Error: Transient op failed, timestep too small; see build/crossed/stab.skew/spec/stab/skew/run.log"
        "row loop_ugb, not measured: 1 of 1 runs gave no value: at skew, ngspice: Error: Transient op failed, timestep too small; see run.log"
        "row loop_pm, not measured: 1 of 1 runs gave no value: at skew, ngspice: Error: Transient op failed, timestep too small; see run.log"
        "Not a sign-off. Configured netlists; runs in build/crossed/stab.skew/spec"} "\n"] \
    "Command exited with non-zero status 1\n3.0 0.0" "Error: Transient op failed\nugb_mhz = 4.5500000000e+01"
lassign [crossed_table $folder stab {hot cold skew none} table.txt] status table
check crossed_table_fails_on_a_stopped_run [expr {$status != 0}] $table
check crossed_table_states [regexp {^run\s+ok\s+ok\s+FAILED\s+not run$} [table_line $table run]] $table
check crossed_table_rows [regexp {^loop_ugb \(at least 60 MHz\)\s+72\.5 met\s+45\.25 MISSED\s+FAILED\s+not run\s+FAILED$} [table_line $table loop_ugb]] $table
check crossed_table_figures [regexp {^ugb_mhz\s+72\.5\s+45\.25\s+FAILED\s+not run$} [table_line $table ugb_mhz]] $table
check crossed_table_measures_left_out [expr {[table_line $table fu] eq ""}] $table
check crossed_table_reason [string match "*skew: FAILED, ngspice: Error: Transient op failed, timestep too small\n*" $table] $table
check crossed_table_not_run [string match "*none: not run, no console output*" $table] $table
check crossed_table_cpu [regexp {^cpu_s\s+11\s+21\s+3\s+unknown$} [table_line $table cpu_s]] $table
check crossed_table_cpu_total [string match "*CPU time of every run: 0.6 min*" $table] $table
check crossed_table_misses [string match "*Rows missed:\n  stab cold loop_ugb 45.25 (at least 60 MHz)\n*" $table] $table
check crossed_table_failures [string match "*Runs that failed: stab none, stab skew*" $table] $table

# WORST OF EACH ROW
# Unequal values in both orders, for a lower limit, an upper limit and both. A miss alone
# does not fail the table.
foreach {order first second} {forward a b backward b a} {
    set folder $scratch/crossed_$order
    file delete -force $folder
    file mkdir $folder
    crossed_run $folder stab $first [crossed_console stab $first "ugb_mhz=72.5" {{loop_ugb met "72.5 MHz" "at least 60"}}] \
        "1.0 0.0" "ugb_mhz = 7.2500000000e+01"
    crossed_run $folder stab $second [crossed_console stab $second "ugb_mhz=58" {{loop_ugb missed "58 MHz" "at least 60"}}] \
        "1.0 0.0" "ugb_mhz = 5.8000000000e+01"
    crossed_run $folder startup $first [crossed_console startup $first "t_start_ns=48" {{bias_startup met "48 ns" "at most 200"}}] \
        "1.0 0.0" "t_start_ns = 4.8000000000e+01"
    crossed_run $folder startup $second [crossed_console startup $second "t_start_ns=40" {{bias_startup met "40 ns" "at most 200"}}] \
        "1.0 0.0" "t_start_ns = 4.0000000000e+01"
    crossed_run $folder zcd $first [crossed_console zcd $first "trip_ma=4.2" {{zcd_trip met "4.2 mA" "at least -5, at most 5"}}] \
        "1.0 0.0" "trip_ma = 4.2000000000e+00\nizcd_ua = 8.3000000000e+01"
    crossed_run $folder zcd $second [crossed_console zcd $second "trip_ma=-4.6" {{zcd_trip met "-4.6 mA" "at least -5, at most 5"}}] \
        "1.0 0.0" "trip_ma = -4.6000000000e+00"
    lassign [crossed_table $folder {stab startup zcd} {a b} table.txt] status table
    check crossed_table_${order}_passes [expr {$status == 0}] $table
    check crossed_table_${order}_lower [string match "*  58 at $second" [table_line $table loop_ugb]] $table
    check crossed_table_${order}_upper [string match "*  48 at $first" [table_line $table bias_startup]] $table
    check crossed_table_${order}_both [string match "*  -4.6 at $second" [table_line $table zcd_trip]] $table
    check crossed_table_${order}_missing [regexp "^izcd_ua\\s+[expr {$first eq "a" ? {83\s+missing} : {missing\s+83}}]\$" [table_line $table izcd_ua]] $table
}

# UNREAD INPUT
# A row line in another form, a log with no figure, a console cut short and a row that
# one run lacks each fail the run.
set folder $scratch/crossed_garbled
file delete -force $folder
file mkdir $folder
crossed_run $folder stab good [crossed_console stab good "ugb_mhz=72.5" {{loop_ugb met "72.5 MHz" "at least 60"}}] \
    "1.0 0.0" "ugb_mhz = 7.2500000000e+01"
crossed_run $folder stab form "stab form: ugb_mhz=72.5\nrow loop_ugb, met on the schematic: 72.5 MHz at form\nNot a sign-off." \
    "1.0 0.0" "ugb_mhz = 7.2500000000e+01"
crossed_run $folder stab empty [crossed_console stab empty "" {{loop_ugb met "72.5 MHz" "at least 60"}}] "1.0 0.0" "ugb_mhz = 72.5 MHz"
crossed_run $folder stab short "stab short: ugb_mhz=72.5\nrow loop_ugb, met on the schematic: 72.5 MHz (at least 60) at short" \
    "1.0 0.0" "ugb_mhz = 7.2500000000e+01"
crossed_run $folder stab silent "stab silent: ugb_mhz=72.5\nNot a sign-off." "1.0 0.0" "ugb_mhz = 7.2500000000e+01"
crossed_run $folder stab other [crossed_console stab good "ugb_mhz=72.5" {{loop_ugb met "72.5 MHz" "at least 60"}}] \
    "1.0 0.0" "ugb_mhz = 7.2500000000e+01"
lassign [crossed_table $folder stab {good form empty short silent other} table.txt] status table
check crossed_table_garbled_fails [expr {$status != 0}] $table
check crossed_table_garbled_states [regexp {^run\s+ok(\s+FAILED){5}$} [table_line $table run]] $table
check crossed_table_garbled_form [string match "*form: FAILED, unread line 'row loop_ugb, met*" $table] $table
check crossed_table_garbled_empty [string match "*empty: FAILED, *" $table] $table
check crossed_table_garbled_short [string match "*short: FAILED, console output ends early*" $table] $table
check crossed_table_garbled_silent [string match "*silent: FAILED, no verdict for row loop_ugb*" $table] $table
check crossed_table_garbled_void [regexp {^ugb_mhz\s+72\.5(\s+FAILED){5}$} [table_line $table ugb_mhz]] $table
check crossed_table_garbled_other [string match "*other: FAILED, unread line*" $table] $table

# Bad arguments fail.
foreach {name arguments} [list \
        no_folder [list $folder/absent stab good $folder/table_bad.txt] \
        no_corner [list $folder stab {} $folder/table_bad.txt] \
        too_few [list $folder stab good]] {
    lassign [run_tool tclsh scripts/crossed_table.tcl {*}$arguments] status text
    check crossed_table_rejects_$name [expr {$status != 0}] $text
}
