# Tabulates the wake bench over mismatch samples against the wake limit.
# Usage: tclsh scripts/waketable.tcl RUNS COUNT LIMIT_NS
# RUNS holds one folder a sample, NAME_sample_N for N = 1 to COUNT, each with the run.sp
# and run.log that signoff leaves there.

source [file join [file dirname [info script]] common.tcl]

# ONE SAMPLE
# Returns seed, wake time, OUT's low and high excursions and the reason for a failure,
# with the figures left empty where the run gave none.
proc sample {folder limit} {
    set result [dict create seed "" wake "" low "" high "" miss ""]
    set deck [read_text [file join $folder run.sp]]
    set log [read_text [file join $folder run.log]]

    if {$deck eq ""} {
        dict set result miss "no deck"
        return $result
    }
    if {![regexp -line {^\.option\s.*\mseed=(\d+)} $deck - seed]} {
        dict set result miss "no seed in the deck"
        return $result
    }
    dict set result seed $seed
    if {![regexp -line {^\.lib\s.*cornerMOShv\.lib\s+mos_\w+_mismatch\s*$} $deck]} {
        dict set result miss "deck without MOS mismatch"
        return $result
    }
    if {$log eq ""} {
        dict set result miss "no log"
        return $result
    }
    if {[regexp -nocase -line {timestep too small|simulation\(s\) aborted|^\s*error} $log]} {
        dict set result miss "simulation stopped"
        return $result
    }

    foreach {key name} {wake t_wake_ns low out_low_mv high out_high_mv} {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
        if {[llength $values] == 0} {
            dict set result miss "no $name"
            return $result
        }
        if {[llength $values] > 2} {
            dict set result miss "$name printed [expr {[llength $values] / 2}] times"
            return $result
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            dict set result miss "$name reads '$value'"
            return $result
        }
        dict set result $key $value
    }

    if {[dict get $result wake] > $limit} {
        dict set result miss "over $limit ns"
    }
    return $result
}

if {$argc != 3} { fail "usage: tclsh scripts/waketable.tcl RUNS COUNT LIMIT_NS" }
lassign $argv runs count limit
if {![string is integer -strict $count] || $count < 1} { fail "COUNT must be a positive integer, not '$count'" }
if {![string is double -strict $limit] || $limit <= 0} { fail "LIMIT_NS must be a positive number, not '$limit'" }
if {![file isdirectory $runs]} { fail "no folder $runs" }

# SAMPLES
set rows {}
set failures 0
set worst ""
set seeds {}
for {set index 1} {$index <= $count} {incr index} {
    set folders [glob -nocomplain -types d [file join $runs *_sample_$index]]
    if {[llength $folders] == 1} {
        set result [sample [lindex $folders 0] $limit]
    } else {
        set result [dict create seed "" wake "" low "" high "" miss "[llength $folders] folders for sample $index"]
    }

    set seed [dict get $result seed]
    if {$seed ne "" && [dict exists $seeds $seed] && [dict get $result miss] eq ""} {
        dict set result miss "seed $seed drawn twice"
    }
    if {$seed ne ""} { dict set seeds $seed $index }

    if {[dict get $result miss] ne ""} { incr failures }
    set wake [dict get $result wake]
    if {$wake ne "" && ($worst eq "" || $wake > [dict get $rows $worst wake])} { set worst $index }
    dict set rows $index $result
}

# TABLE
puts [format "%-6s %-6s %10s %10s %10s %10s %10s  %s" sample seed wake_ns low_mv high_mv centre_mv ripple_mv verdict]
dict for {index result} $rows {
    dict with result {
        if {$low ne ""} {
            set centre [format %.1f [expr {($low + $high) / 2}]]
            set ripple [format %.1f [expr {$high - $low}]]
            set low [format %.1f $low]
            set high [format %.1f $high]
        } else {
            set centre ""
            set ripple ""
        }
        if {$wake ne ""} { set wake [format %.0f $wake] }
        set verdict [expr {$miss eq "" ? "pass" : "FAIL: $miss"}]
        puts [format "%-6s %-6s %10s %10s %10s %10s %10s  %s" $index $seed $wake $low $high $centre $ripple $verdict]
    }
}

if {$worst ne ""} {
    puts "worst_wake_ns = [format %.0f [dict get $rows $worst wake]] (sample $worst, seed [dict get $rows $worst seed])"
} else {
    puts "worst_wake_ns = none"
}
puts "failed = $failures of $count"
exit [expr {$failures > 0}]
