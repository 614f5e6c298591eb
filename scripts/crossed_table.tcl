# Gathers the runs of `make crossed` into one table of figures and signoff's verdicts.
# Usage: tclsh scripts/crossed_table.tcl FOLDER BENCHES CORNERS TABLE
# Each run BENCH.CORNER leaves its console output (.log), its GNU time seconds (.time)
# and its run folder in FOLDER. A missed row is a result. A run that printed no figure,
# left a row unmeasured or a line unread has failed, and then the exit status is 1.

source [file join [file dirname [info script]] common.tcl]

# FIGURES OF ONE RUN
# The deck's own print lines read "name = value". Measures are padded and are left out.
proc run_figures {log} {
    set figures {}
    foreach line [split [read_text $log] "\n"] {
        if {[regexp {^([A-Za-z_]\w*) = (\S+)\s*$} $line - name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ROW VERDICTS OF ONE RUN
# signoff prints "row NAME, met on the schematic: VALUE UNIT (LIMIT) at CORNER", the same
# with missed, or "row NAME, not measured: ...". Any other row line is unread.
proc run_rows {console corner} {
    set rows {}
    set unread {}
    set limit_pattern {at least -?[\d.eE+-]+(?:, at most -?[\d.eE+-]+)?|at most -?[\d.eE+-]+}
    foreach line [split $console "\n"] {
        if {![string match "row *" $line]} { continue }
        if {[regexp "^row (\\S+), (met|missed) on the \\w+: (\\S+) (\\S* ?)\\(($limit_pattern)\\) at (\\S+)\\s*\$" \
                $line - name verdict value unit limit at]
                && [string is double -strict $value] && $at eq $corner} {
            dict set rows $name [dict create verdict [expr {$verdict eq "met" ? "met" : "MISSED"}] \
                value $value limit "$limit[expr {[string trim $unit] eq "" ? "" : " [string trim $unit]"}]"]
        } elseif {[regexp {^row (\S+), not measured} $line - name]} {
            dict set rows $name [dict create verdict FAILED value "" limit ""]
        } else {
            lappend unread $line
        }
    }
    return [list $rows $unread]
}

# The error that signoff gives on the console line of the run, shortened.
proc run_reason {console bench corner} {
    foreach line [split $console "\n"] {
        if {[string match "$bench $corner: *" $line]} {
            set reason [string range $line [string length "$bench $corner: "] end]
            regsub {; see .*$} $reason {} reason
            if {[string length $reason] > 110} { set reason "[string range $reason 0 106]..." }
            return $reason
        }
    }
    set lines [lsearch -all -inline -not [split [string trim $console] "\n"] {}]
    if {[llength $lines] == 0} { return "no output" }
    return [lindex $lines end]
}

# GNU time writes user and system seconds on its last line, after a note on a failed exit.
proc cpu_seconds {path} {
    set last [lindex [split [string trim [read_text $path]] "\n"] end]
    if {[llength $last] != 2} { return "" }
    lassign $last user system
    if {![string is double -strict $user] || ![string is double -strict $system]} { return "" }
    return [expr {$user + $system}]
}

# WORST OF A ROW
# Least margin to the limit that signoff printed. Ties keep the earlier corner.
proc margin {value limit} {
    if {[regexp {^at least (\S+), at most (\S+)} $limit - low high]} {
        return [expr {min($value - $low, $high - $value)}]
    }
    if {[regexp {^at least (\S+)} $limit - low]} { return [expr {$value - $low}] }
    if {[regexp {^at most (\S+)} $limit - high]} { return [expr {$high - $value}] }
    fail "no limit in '$limit'"
}

proc worst {values limit} {
    set worst ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} { return FAILED }
        set this [margin $value $limit]
        if {$worst eq "" || $this < $least} {
            set least $this
            set worst "[cell $value] at $corner"
        }
    }
    return $worst
}

proc cell {value} {
    if {[string is double -strict $value]} { return [format %.4g $value] }
    return $value
}

proc grid {channel first_column width names corners values} {
    foreach name $names {
        set line [format "%-${first_column}s" $name]
        foreach corner $corners { append line [format "%${width}s" [cell [dict get $values $name $corner]]] }
        puts $channel $line
    }
}

if {$argc != 4} { fail "usage: tclsh scripts/crossed_table.tcl FOLDER BENCHES CORNERS TABLE" }
lassign $argv folder benches corners table
if {![file isdirectory $folder]} { fail "no folder $folder" }
if {[llength $benches] == 0 || [llength $corners] == 0} { fail "no bench or no corner given" }

set width [expr {max(14, [tcl::mathfunc::max {*}[lmap corner $corners { string length $corner }]] + 2)}]
set output [open $table w]
set total_cpu 0.0
set failures {}
set misses {}

foreach bench $benches {
    set figure_names {}
    set row_names {}
    set figures {}
    set rows {}
    set limits {}
    set states {}
    set cpu {}
    set reasons {}

    # ONE COLUMN A CORNER
    foreach corner $corners {
        set stem [file join $folder $bench.$corner]
        set console [read_text $stem.log]
        set found [run_figures [file join $stem spec $bench $corner run.log]]
        lassign [run_rows $console $corner] verdicts unread

        set state FAILED
        if {![file exists $stem.log]} {
            set state "not run"
            set reason "no console output"
        } elseif {[llength $unread] > 0} {
            set reason "unread line '[lindex $unread 0]'"
        } elseif {[dict size $found] == 0 || [lsearch -exact [lmap {name row} $verdicts { dict get $row verdict }] FAILED] >= 0} {
            set reason [run_reason $console $bench $corner]
            if {$reason eq ""} { set reason "no figure" }
        } elseif {![string match "*Not a sign-off.*" $console]} {
            set reason "console output ends early"
        } else {
            set state ok
        }
        dict set states $corner $state
        if {$state ne "ok"} {
            lappend reasons "$corner: $state, $reason"
            lappend failures "$bench $corner"
        }

        set seconds [cpu_seconds $stem.time]
        if {[string is double -strict $seconds]} {
            dict set cpu $corner [format %.1f $seconds]
            set total_cpu [expr {$total_cpu + $seconds}]
        } else {
            dict set cpu $corner unknown
        }

        dict for {name value} $found {
            if {$name ni $figure_names} { lappend figure_names $name }
            dict set figures $name $corner $value
        }
        dict for {name row} $verdicts {
            if {$name ni $row_names} { lappend row_names $name }
            if {[dict get $row limit] ne ""} { dict set limits $name [dict get $row limit] }
            dict set rows $name $corner $row
        }
    }

    # EMPTY CELLS
    # A row without a verdict at one corner fails that run. A figure that a clean run
    # lacks is written as missing.
    foreach corner $corners {
        foreach name $row_names {
            if {![dict exists $rows $name $corner]} {
                dict set rows $name $corner [dict create verdict FAILED value "" limit ""]
                if {[dict get $states $corner] eq "ok"} {
                    dict set states $corner FAILED
                    lappend reasons "$corner: FAILED, no verdict for row $name"
                    lappend failures "$bench $corner"
                }
            }
        }
    }
    # A failed run is void, so what it printed is not shown.
    foreach corner $corners {
        set state [dict get $states $corner]
        foreach name $figure_names {
            if {$state ne "ok"} {
                dict set figures $name $corner $state
            } elseif {![dict exists $figures $name $corner]} {
                dict set figures $name $corner missing
            }
        }
    }

    # ROW CELLS
    set row_lines {}
    set row_cells {}
    set row_worst {}
    foreach name $row_names {
        set limit [expr {[dict exists $limits $name] ? [dict get $limits $name] : "limit unread"}]
        set label "$name ($limit)"
        lappend row_lines $label
        set values {}
        foreach corner $corners {
            set row [dict get $rows $name $corner]
            set verdict [dict get $row verdict]
            if {$verdict eq "FAILED" || [dict get $states $corner] ne "ok"} {
                dict set row_cells $label $corner [expr {[dict get $states $corner] eq "not run" ? "not run" : "FAILED"}]
                dict set values $corner FAILED
                continue
            }
            dict set row_cells $label $corner "[cell [dict get $row value]] $verdict"
            dict set values $corner [dict get $row value]
            if {$verdict eq "MISSED"} {
                lappend misses "$bench $corner $name [cell [dict get $row value]] ($limit)"
            }
        }
        dict set row_worst $label [expr {[dict exists $limits $name] ? [worst $values $limit] : "FAILED"}]
    }

    set labels [concat $figure_names $row_lines]
    set first_column [expr {max(20, [tcl::mathfunc::max 0 {*}[lmap label $labels { string length $label }]] + 2)}]
    puts $output [format "%-${first_column}s" [string toupper $bench]][join [lmap corner $corners { format "%${width}s" $corner }] ""]
    grid $output $first_column $width run $corners [dict create run $states]
    grid $output $first_column $width cpu_s $corners [dict create cpu_s $cpu]
    if {[llength $row_lines] > 0} {
        puts $output "rows[string repeat " " [expr {$first_column - 4 + $width * [llength $corners]}]]  worst"
        foreach label $row_lines {
            set line [format "%-${first_column}s" $label]
            foreach corner $corners { append line [format "%${width}s" [dict get $row_cells $label $corner]] }
            puts $output "$line  [dict get $row_worst $label]"
        }
    }
    if {[llength $figure_names] > 0} {
        puts $output "figures"
        grid $output $first_column $width $figure_names $corners $figures
    }
    foreach reason $reasons { puts $output "  $reason" }
    puts $output ""
}

# SUMMARY
puts $output [format "CPU time of every run: %.1f min" [expr {$total_cpu / 60}]]
if {[llength $misses] > 0} {
    puts $output "Rows missed:"
    foreach miss $misses { puts $output "  $miss" }
}
if {[llength $failures] > 0} {
    puts $output "Runs that failed: [join [lsort -unique $failures] {, }]"
}
close $output
puts [read_text $table]
exit [expr {[llength $failures] > 0}]
