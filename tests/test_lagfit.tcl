# LAG FIT
proc lag_case {path lag offset ripple} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel "time v(pa) v(target)"
    for {set index 0} {$index <= 3500} {incr index} {
        set time [expr {$index * 1e-9}]
        set late [expr {$time - $lag}]
        set target [expr {1.6 + 0.3 * cos(2 * $pi * 5e6 * $time) + 0.2 * sin(2 * $pi * 8.3e6 * $time + 1)}]
        set out [expr {1.6 + 0.3 * cos(2 * $pi * 5e6 * $late) + 0.2 * sin(2 * $pi * 8.3e6 * $late + 1) + $offset + $ripple * sin(2 * $pi * 47e6 * $time)}]
        puts $channel "$time $out $target"
    }
    close $channel
}

proc lag_figures {text} {
    set figures {}
    foreach {- name value} [regexp -all -inline {(\w+) = (\S+)} $text] { dict set figures $name $value }
    return $figures
}

# A known lag and offset come back, with no residual.
lag_case $scratch/lag_late.txt 3e-9 0.005 0
lassign [run_tool tclsh scripts/lagfit.tcl $scratch/lag_late.txt 1.5e-6 3.5e-6] status text
set figures [lag_figures $text]
check lagfit_late_runs [expr {$status == 0}] $text
check lagfit_late_lag [expr {abs([dict get $figures lag_ns] - 3.0) < 0.02}] $text
check lagfit_late_offset [expr {abs([dict get $figures lag_offset_mv] - 5.0) < 0.1}] $text
check lagfit_late_residual [expr {[dict get $figures residual_mv] < 0.3}] $text

# OUT ahead of its target gives a negative lag and keeps the offset's sign.
lag_case $scratch/lag_early.txt -2e-9 -0.004 0
lassign [run_tool tclsh scripts/lagfit.tcl $scratch/lag_early.txt 1.5e-6 3.5e-6] status text
set figures [lag_figures $text]
check lagfit_early_lag [expr {$status == 0 && abs([dict get $figures lag_ns] + 2.0) < 0.02}] $text
check lagfit_early_offset [expr {$status == 0 && abs([dict get $figures lag_offset_mv] + 4.0) < 0.1}] $text

# A 47 MHz ripple of 10 mV peak is what remains: 7.07 mV RMS.
lag_case $scratch/lag_ripple.txt 1e-9 0 0.010
lassign [run_tool tclsh scripts/lagfit.tcl $scratch/lag_ripple.txt 1.5e-6 3.5e-6] status text
set figures [lag_figures $text]
check lagfit_ripple_lag [expr {$status == 0 && abs([dict get $figures lag_ns] - 1.0) < 0.1}] $text
check lagfit_ripple_residual [expr {$status == 0 && abs([dict get $figures residual_mv] - 7.07) < 0.2}] $text

# Bad inputs fail.
set channel [open $scratch/lag_garbled.txt w]
puts $channel "time v(pa) v(target)"
for {set index 0} {$index <= 3500} {incr index} { puts $channel "[expr {$index * 1e-9}] 1.6 [expr {$index == 2000 ? "nan?" : 1.6}]" }
close $channel
set channel [open $scratch/lag_short.txt w]
puts $channel "time v(pa) v(target)"
for {set index 0} {$index < 50} {incr index} { puts $channel "[expr {$index * 1e-9}] 1.6 1.6" }
close $channel
set channel [open $scratch/lag_two_columns.txt w]
puts $channel "time v(pa)"
for {set index 0} {$index <= 3500} {incr index} { puts $channel "[expr {$index * 1e-9}] 1.6" }
close $channel
foreach {name arguments} [list \
        garbled [list $scratch/lag_garbled.txt 1.5e-6 3.5e-6] \
        short [list $scratch/lag_short.txt 1.5e-6 3.5e-6] \
        two_columns [list $scratch/lag_two_columns.txt 1.5e-6 3.5e-6] \
        missing [list $scratch/lag_missing.txt 1.5e-6 3.5e-6] \
        uncovered [list $scratch/lag_late.txt 1.5e-6 4.5e-6] \
        empty_window [list $scratch/lag_late.txt 3.5e-6 1.5e-6] \
        no_window [list $scratch/lag_late.txt]] {
    lassign [run_tool tclsh scripts/lagfit.tcl {*}$arguments] status text
    check lagfit_rejects_$name [expr {$status != 0}] $text
}
