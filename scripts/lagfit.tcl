# Fits a lag and an offset between OUT and its target over the tracking window.
# Usage: tclsh scripts/lagfit.tcl DATA FROM TO
# DATA is ngspice's wrdata with one scale and a header: time, OUT, target.

proc fail {message} {
    puts stderr "lagfit: $message"
    exit 1
}

proc read_columns {path from to} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    gets $channel header
    if {[llength $header] != 3} { fail "$path: header '$header' does not name three columns" }
    set times {}
    set outs {}
    set targets {}
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} { fail "$path: row $row has [llength $line] columns" }
        foreach value $line {
            if {![string is double -strict $value]} { fail "$path: row $row holds '$value'" }
        }
        lassign $line time out target
        if {[llength $times] > 0 && $time <= [lindex $times end]} { fail "$path: time runs back at row $row" }
        lappend times $time
        lappend outs $out
        lappend targets $target
    }
    close $channel
    if {[llength $times] < 100} { fail "$path holds [llength $times] rows, too few to fit" }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} { fail "$path does not cover $from to $to" }
    return [list $times $outs $targets]
}

# LINEAR INTERPOLATION
# times ascend and are nearly even, so the start index is a guess that is walked to the spot.
proc value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / $last}]
    set index [expr {min($last - 1, max(0, int(($time - $first) / $step)))}]
    while {$index > 0 && [lindex $times $index] > $time} { incr index -1 }
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} { incr index }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# RESIDUAL AT ONE LAG
# OUT at each of its own samples in the window against the target delayed by lag.
proc residual {data from to lag} {
    lassign $data times outs targets
    set count 0
    set sum 0.0
    set square 0.0
    foreach time $times out $outs {
        if {$time < $from || $time > $to} continue
        set error [expr {$out - [value_at $times $targets [expr {$time - $lag}]]}]
        set sum [expr {$sum + $error}]
        set square [expr {$square + $error * $error}]
        incr count
    }
    if {$count < 100} { fail "the window $from to $to holds $count samples, too few to fit" }
    set offset [expr {$sum / $count}]
    return [list [expr {sqrt(max(0.0, $square / $count - $offset * $offset))}] $offset]
}

if {$argc != 3} { fail "usage: tclsh scripts/lagfit.tcl DATA FROM TO" }
lassign $argv path from to
foreach value [list $from $to] {
    if {![string is double -strict $value]} { fail "FROM and TO must be numbers, not '$value'" }
}
if {$to <= $from} { fail "the window $from to $to is empty" }

# SEARCH
# A coarse scan over +-20 ns, then a golden-section search around its best point.
set span 20e-9
set data [read_columns $path [expr {$from - $span}] $to]
set best_lag 0.0
set best [lindex [residual $data $from $to 0.0] 0]
for {set lag [expr {-$span}]} {$lag <= $span} {set lag [expr {$lag + 0.5e-9}]} {
    set value [lindex [residual $data $from $to $lag] 0]
    if {$value < $best} {
        set best $value
        set best_lag $lag
    }
}
if {abs($best_lag) >= $span - 0.5e-9} { fail "the best lag lies at the edge of the search, [expr {$best_lag * 1e9}] ns" }

set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
set low [expr {$best_lag - 0.5e-9}]
set high [expr {$best_lag + 0.5e-9}]
while {$high - $low > 1e-12} {
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    if {[lindex [residual $data $from $to $left] 0] < [lindex [residual $data $from $to $right] 0]} {
        set high $right
    } else {
        set low $left
    }
}
set lag [expr {($low + $high) / 2.0}]
lassign [residual $data $from $to $lag] rms offset
puts [format "lag_ns = %.4f" [expr {$lag * 1e9}]]
puts [format "lag_offset_mv = %.3f" [expr {$offset * 1e3}]]
puts [format "residual_mv = %.3f" [expr {$rms * 1e3}]]
