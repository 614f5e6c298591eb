# WAKE TABLE
proc wake_sample {runs index seed log {libs mos_tt_mismatch}} {
    set folder [file join $runs tt_sample_$index]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* run at tt, 3.3 V, 27 C"
    puts $channel ".lib /kit/models/cornerMOShv.lib $libs"
    puts $channel ".option seed=$seed reltol=1e-4 method=gear xtrtol=4"
    close $channel
    if {$log ne ""} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $log
        close $channel
    }
}

proc wake_log {wake low high} {
    return "No. of Data Rows : 4000\nt_wake_ns = $wake\nout_final_v = 1.6\nout_low_mv = $low\nout_high_mv = $high\nt_amp_ns = 190\n"
}

proc wake_runs {name} {
    global scratch
    set runs [file join $scratch wake_$name]
    file delete -force $runs
    file mkdir $runs
    return $runs
}

proc wake_row {text index} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $index} { return $line }
    }
    return ""
}

# Known answer: the centre and the ripple come from the low and high excursions.
set runs [wake_runs known]
wake_sample $runs 1 1 [wake_log 5.104000e+02 -1.200000e+01 8.000000e+00]
wake_sample $runs 2 2 [wake_log 6.250000e+02 -1.500000e+01 1.100000e+01]
lassign [run_tool tclsh scripts/waketable.tcl $runs 2 1000] status text
check waketable_known_runs [expr {$status == 0}] $text
check waketable_known_row [expr {[lrange [wake_row $text 1] 0 6] eq {1 1 510 -12.0 8.0 -2.0 20.0} && [lindex [wake_row $text 1] 7] eq "pass"}] $text
check waketable_known_count [regexp {failed = 0 of 2} $text] $text

# The worst wake time is found in either order.
set runs [wake_runs rising]
wake_sample $runs 1 1 [wake_log 500 -10 10]
wake_sample $runs 2 2 [wake_log 900 -10 10]
lassign [run_tool tclsh scripts/waketable.tcl $runs 2 1000] status text
check waketable_worst_last [regexp {worst_wake_ns = 900 \(sample 2, seed 2\)} $text] $text
set runs [wake_runs falling]
wake_sample $runs 1 1 [wake_log 900 -10 10]
wake_sample $runs 2 2 [wake_log 500 -10 10]
lassign [run_tool tclsh scripts/waketable.tcl $runs 2 1000] status text
check waketable_worst_first [regexp {worst_wake_ns = 900 \(sample 1, seed 1\)} $text] $text

# A sample over the limit fails, at the limit it passes.
set runs [wake_runs limit]
wake_sample $runs 1 1 [wake_log 1000 -10 10]
wake_sample $runs 2 2 [wake_log 1498 -31 9]
lassign [run_tool tclsh scripts/waketable.tcl $runs 2 1000] status text
check waketable_over_limit_exits [expr {$status != 0}] $text
check waketable_at_limit_passes [expr {[lindex [wake_row $text 1] end] eq "pass"}] $text
check waketable_over_limit_row [regexp {FAIL: over 1000 ns} [wake_row $text 2]] $text
check waketable_over_limit_count [regexp {failed = 1 of 2} $text] $text

# Runs that stop, print no figure, print garbage or lack mismatch are failures in the table.
set runs [wake_runs bad]
wake_sample $runs 1 1 [wake_log 510 -10 10]
wake_sample $runs 2 2 "doAnalyses: TRAN:  Timestep too small; time = 7.4e-07\nrun simulation(s) aborted\n"
wake_sample $runs 3 3 "No. of Data Rows : 4000\nt_wake_ns = 5.1e+02\n"
wake_sample $runs 4 4 [wake_log nan -10 10]
wake_sample $runs 5 5 [wake_log 510 -10 10][wake_log 520 -10 10]
wake_sample $runs 6 6 [wake_log 510 -10 10] mos_tt
wake_sample $runs 7 7 ""
wake_sample $runs 9 9 [wake_log 1200 -10 10]
wake_sample $runs 10 1 [wake_log 510 -10 10]
lassign [run_tool tclsh scripts/waketable.tcl $runs 10 1000] status text
check waketable_bad_exits [expr {$status != 0}] $text
check waketable_bad_count [regexp {failed = 9 of 10} $text] $text
check waketable_good_sample_passes [expr {[lindex [wake_row $text 1] end] eq "pass"}] $text
foreach {index reason} {2 {simulation stopped} 3 {no out_low_mv} 4 {t_wake_ns reads 'nan'} 5 {t_wake_ns printed 2 times}
        6 {deck without MOS mismatch} 7 {no log} 8 {0 folders} 9 {over 1000 ns} 10 {seed 1 drawn twice}} {
    check waketable_bad_$index [expr {[string first "FAIL: $reason" [wake_row $text $index]] >= 0}] [wake_row $text $index]
}

# Bad arguments fail.
foreach {name arguments} [list \
        missing_folder [list $scratch/wake_missing 2 1000] \
        zero_count [list $scratch/wake_known 0 1000] \
        garbled_count [list $scratch/wake_known two 1000] \
        garbled_limit [list $scratch/wake_known 2 1us] \
        no_limit [list $scratch/wake_known 2]] {
    lassign [run_tool tclsh scripts/waketable.tcl {*}$arguments] status text
    check waketable_rejects_$name [expr {$status != 0}] $text
}
