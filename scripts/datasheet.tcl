# Draws the datasheet's plots from the runs of `make datasheet`.
# Usage: tclsh scripts/datasheet.tcl RUNS DOC
# RUNS holds each run's folder BENCH.CORNER and beside it BENCH.CORNER.log, which is signoff's
# console with the exit status and the commit at its end.

namespace eval datasheet {
    variable track_corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable efficiency_limit 50.0
}

# READING
# Every reader throws an error that names the file, and the caller stops on it.

# Tcl reads nan and inf as doubles, and ngspice prints them for a failed measure.
proc datasheet::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

proc datasheet::text {path} {
    if {![file isfile $path]} { error "missing $path" }
    if {[catch {open $path r} channel]} { error "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# signoff's console, with the line that the make rule adds at the end. A missed row is a
# result, while a row that was not measured, an unread row line or an exit status other
# than 0 or 1 means that the run failed.
proc datasheet::console {path} {
    set lines [split [string trim [text $path]] "\n"]
    if {![regexp {^exit status (\d+), commit (\S+)$} [lindex $lines end] - status commit]} {
        error "$path does not end in its exit status and commit"
    }
    if {$status > 1} { error "$path: signoff exited with status $status" }
    set rows {}
    foreach line [lrange $lines 0 end-1] {
        if {![string match "row *" $line]} continue
        if {[regexp {^row (\S+), (met|missed) on the \w+: (\S+) } $line - name verdict value]
                && [number $value]} {
            dict set rows $name [list $verdict $value]
        } else {
            error "$path: row not measured or unread: $line"
        }
    }
    if {[dict size $rows] == 0} { error "$path holds no row" }
    if {$status == 1 && "missed" ni [lmap {name row} $rows { lindex $row 0 }]} {
        error "$path: signoff exited with status 1 and no row missed"
    }
    return [dict create status $status commit $commit rows $rows]
}

# Figures that the deck printed as "name = value", each exactly once. A run that met a
# simulator error is void even where it printed figures afterwards.
proc datasheet::figures {path names} {
    set log [text $path]
    if {[regexp -nocase -line {timestep too small|simulation\(s\) aborted|^\s*error\M} $log line]} {
        error "$path: the simulation stopped ($line)"
    }
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
        if {[llength $values] != 2} { error "$path: $name printed [expr {[llength $values] / 2}] times" }
        set value [lindex $values 1]
        if {![number $value]} {
            error "$path: $name reads '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# ngspice's wrdata with one scale and a header. Returns the rows as lists of numbers,
# after checking the column names, that every value is a number and that the scale rises.
proc datasheet::table {path columns {least 10}} {
    set lines [split [text $path] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} { error "$path: header '[join $header]', expected '[join $columns]'" }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} { error "$path: line $line_number has [llength $values] columns" }
        foreach value $values {
            if {![number $value]} { error "$path: line $line_number holds '$value'" }
        }
        if {[llength $rows] > 0 && [lindex $values 0] < [lindex $rows end 0]} { error "$path: the scale runs back at line $line_number" }
        lappend rows $values
    }
    if {[llength $rows] < $least} { error "$path holds [llength $rows] rows, fewer than $least" }
    return $rows
}

# The stab bench's points: "point out V V, op-amp current I A: ugb U MHz, pm P deg".
# The operating-point lines of the same points hold no ugb and are passed over.
proc datasheet::stab_points {path} {
    set points {}
    foreach line [split [text $path] "\n"] {
        if {![string match "point out *ugb*" $line]} continue
        if {![regexp {^point out (\S+) V, op-amp current (\S+) A: ugb (\S+) MHz, pm (\S+) deg\s*$} $line - out current ugb pm]} {
            error "$path: unread line '$line'"
        }
        foreach value [list $out $current $ugb $pm] {
            if {![number $value]} { error "$path: unread line '$line'" }
        }
        lappend points [dict create out $out current $current ugb $ugb pm $pm]
    }
    if {[llength $points] == 0} { error "$path holds no loop point" }
    return $points
}

# The entry with the least value of key. Ties keep the earlier entry.
proc datasheet::least {entries key} {
    set best ""
    foreach entry $entries {
        if {$best eq "" || [dict get $entry $key] < [dict get $best $key]} { set best $entry }
    }
    return $best
}

# The cells that a run took from their extracted layout, read from the comment that signoff
# puts above each extracted subcircuit. Every other cell ran as its schematic.
proc datasheet::extracted_cells {path} {
    set text [text $path]
    if {![regexp -line {^\.subckt\s+opamp\s} $text]} { error "$path holds no op-amp" }
    return [lsort [lmap {- cell} [regexp -all -inline -line {^\*\s*(\w+), extracted\M} $text] { set cell }]]
}

# TRACKING ROWS
# Time in us, OUT and the target in V, and the error OUT - target in mV, within the window.
proc datasheet::track_rows {rows from to} {
    set result {}
    foreach row $rows {
        lassign $row time out target
        if {$time < $from || $time > $to} continue
        lappend result [list [expr {$time * 1e6}] $out $target [expr {($out - $target) * 1e3}]]
    }
    if {[llength $result] < 10} { error "the tracking window $from to $to s holds [llength $result] samples" }
    return $result
}

# The stab bench's op-amp current in words, positive when the op-amp sources into OUT.
proc datasheet::load_words {current} {
    set milliamps [format %g [expr {abs($current) * 1e3}]]
    if {$current > 0} { return "sourcing $milliamps mA" }
    if {$current < 0} { return "sinking $milliamps mA" }
    return "idle"
}

# ONE RUN
# The console, the run folder and the op-amp's netlist of BENCH at CORNER.
proc datasheet::run {runs bench corner} {
    set console [console [file join $runs $bench.$corner.log]]
    set folder [file join $runs $bench.$corner spec $bench $corner]
    dict set console folder $folder
    dict set console extracted [extracted_cells [file join $folder cells.spice]]
    dict set console command "signoff sim signoff/etsm.toml $bench --corner $corner"
    return $console
}

proc datasheet::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

# The commits and netlists of a plot's runs, for the log of make datasheet.
proc datasheet::source_line {runs} {
    set commits [lsort -unique [lmap run $runs { dict get $run commit }]]
    set netlists [lsort -unique [lmap run $runs {
        set cells [dict get $run extracted]
        expr {$cells eq "" ? "every block schematic" : "[join $cells {, }] extracted, the other blocks schematic"}
    }]]
    return "commit [join $commits {, }], [join $netlists { or }]"
}

# PLOTS
# The picture is drawn in the work folder and copied to png only when gnuplot succeeded.
proc datasheet::gnuplot {script_path png script} {
    set drawn [file rootname $script_path].png
    file delete $drawn
    set channel [open $script_path w]
    puts $channel "[terminal $drawn]$script"
    close $channel
    # gnuplot only warns about a data file that it cannot read, so any word on stderr fails.
    if {[catch {exec gnuplot $script_path} message]} { error "gnuplot on $script_path: $message" }
    if {![file isfile $drawn] || [file size $drawn] == 0} { error "gnuplot wrote no $drawn" }
    file copy -force $drawn $png
}

proc datasheet::terminal {png} {
    return "set terminal png size 800,500 font 'DejaVuSans,9' noenhanced\nset output '$png'\n"
}

proc datasheet::plot_track {runs work png} {
    set run [run $runs track tt]
    set folder [dict get $run folder]
    set figures [figures [file join $folder run.log] {err_rms_mv}]
    set rows [track_rows [table [file join $folder track_window.txt] {time v(pa) v(target)} 100] 1.5e-6 3.5e-6]
    write_rows $work/track.dat $rows
    set error [format %.1f [dict get $figures err_rms_mv]]
    gnuplot $work/track.gp $png "
set multiplot
set lmargin 10
set rmargin 3
set grid
set xrange \[1.5:3.5\]
set origin 0,0.38
set size 1,0.58
set format x ''
set ylabel 'V'
set yrange \[0.3:2.9\]
set key top center horizontal
set title 'Tracking at tt, 10 MHz envelope (RMS error $error mV)'
plot '$work/track.dat' using 1:3 with lines lw 4 lc rgb '#bbbbbb' title 'target (2 x ENV)', \\
     '' using 1:2 with lines lw 1 lc rgb '#1f4e9a' title 'OUT'
set origin 0,0.04
set size 1,0.36
unset title
set format x '%g'
set xlabel 'time (us)'
set ylabel 'OUT - target (mV)'
set yrange \[*:*\]
set ytics 40
unset key
plot '$work/track.dat' using 1:4 with lines lw 1 lc rgb '#b03020'
unset multiplot
set output
"
    puts "wrote $png from [dict get $run command] ([source_line [list $run]]), RMS error $error mV"
}

proc datasheet::plot_loop {runs work png} {
    set curves {}
    set messages {}
    foreach {corner key name} {ff_cold pm "phase margin" ss_hot ugb "unity-gain frequency"} {
        set run [run $runs stab $corner]
        set folder [dict get $run folder]
        set figures [figures [file join $folder run.log] {ugb_mhz pm_deg}]
        set point [least [stab_points [file join $folder run.log]] $key]
        set reported [dict get $figures [expr {$key eq "pm" ? "pm_deg" : "ugb_mhz"}]]
        if {abs([dict get $point $key] - $reported) > 1e-3 * abs($reported)} {
            error "$folder: the least $key of its points, [dict get $point $key], is not the reported $reported"
        }
        set file [file join $folder "loop_out[dict get $point out]_[dict get $point current].txt"]
        set data $work/loop_$corner.dat
        write_rows $data [lmap row [table $file {frequency loopdb loopph}] { list [expr {[lindex $row 0] / 1e6}] {*}[lrange $row 1 2] }]
        set label [format "%s, OUT %s V, op-amp %s: UGB %.1f MHz, PM %.1f deg (least %s)" $corner [dict get $point out] \
            [load_words [dict get $point current]] [dict get $point ugb] [dict get $point pm] $name]
        lappend curves $data $label [dict get $point ugb] [expr {[dict get $point pm] - 180.0}]
        lappend messages "[dict get $run command] ([source_line [list $run]]): $label"
    }
    lassign $curves first first_label first_ugb first_phase second second_label second_ugb second_phase
    gnuplot $work/loop.gp $png "
set multiplot
set lmargin 10
set rmargin 3
set grid
set logscale x
set xrange \[0.01:3000\]
set origin 0,0.45
set size 1,0.5
set format x ''
set ylabel 'loop gain (dB)'
set yrange \[-120:80\]
set ytics 40
set key bottom left Left reverse
set title 'Loop gain at the worst points of the stab bench'
plot '$first' using 1:2 with lines lw 2 lc rgb '#1f4e9a' title '$first_label', \\
     '$second' using 1:2 with lines lw 2 lc rgb '#b03020' title '$second_label', \\
     0 with lines lc rgb '#000000' dt 2 notitle, \\
     '+' using ($first_ugb):(0) every ::0::0 with points pt 7 ps 1 lc rgb '#1f4e9a' notitle, \\
     '+' using ($second_ugb):(0) every ::0::0 with points pt 7 ps 1 lc rgb '#b03020' notitle
set origin 0,0.04
set size 1,0.43
unset title
set format x '%g'
set xlabel 'frequency (MHz)'
set ylabel 'phase (deg)'
set yrange \[-270:0\]
set ytics 45
unset key
plot '$first' using 1:3 with lines lw 2 lc rgb '#1f4e9a', \\
     '$second' using 1:3 with lines lw 2 lc rgb '#b03020', \\
     -180 with lines lc rgb '#000000' dt 2, \\
     '+' using ($first_ugb):($first_phase) every ::0::0 with points pt 7 ps 1 lc rgb '#1f4e9a', \\
     '+' using ($second_ugb):($second_phase) every ::0::0 with points pt 7 ps 1 lc rgb '#b03020'
unset multiplot
set output
"
    puts "wrote $png from\n  [join $messages "\n  "]"
}

proc datasheet::plot_wake {runs work png} {
    set run [run $runs wake tt]
    set folder [dict get $run folder]
    set figures [figures [file join $folder run.log] {t_wake_ns}]
    set columns {time v(pa) v(sw) v(xetsm.bias_on) v(xetsm.amp_on) v(xetsm.buck_on)}
    set rows {}
    foreach row [table [file join $folder wake_waves.txt] $columns 100] {
        lassign $row time out sw bias amp buck
        lappend rows [list [expr {$time * 1e9}] $out $sw [expr {($out - 1.6) * 1e3}] \
            [expr {$bias / 3.3}] [expr {1.5 + $amp / 3.3}] [expr {3.0 + $buck / 3.3}]]
    }
    write_rows $work/wake.dat $rows
    set wake [format %.0f [dict get $figures t_wake_ns]]
    set settled [expr {100.0 + [dict get $figures t_wake_ns]}]
    gnuplot $work/wake.gp $png "
set multiplot
set lmargin 10
set rmargin 3
set grid
set xrange \[0:1600\]
set format x ''
set origin 0,0.55
set size 1,0.4
set ylabel 'V'
set yrange \[-1.5:4\]
set key top left horizontal
set title 'Wake at tt to a 1.6 V target, EN at 100 ns (wake time $wake ns)'
plot '$work/wake.dat' using 1:3 with lines lw 0.6 lc rgb '#bbbbbb' title 'SW', \\
     '' using 1:2 with lines lw 2 lc rgb '#1f4e9a' title 'OUT'
unset title
set origin 0,0.31
set size 1,0.26
set ylabel 'OUT - 1.6 V (mV)'
set yrange \[-50:50\]
set ytics 20
unset key
set arrow from $settled,-50 to $settled,50 nohead lc rgb '#2a7a2a' dt 3
set label 'last exit from the band' at $settled,40 offset 1,0 tc rgb '#2a7a2a'
plot '$work/wake.dat' using 1:4 with lines lw 1 lc rgb '#1f4e9a', \\
     20 with lines lc rgb '#b03020' dt 2, -20 with lines lc rgb '#b03020' dt 2
set origin 0,0.04
set size 1,0.29
set format x '%g'
set xlabel 'time (ns)'
set ylabel 'enables'
set yrange \[-0.2:4.2\]
set ytics ('bias' 0.5, 'op-amp' 2, 'buck' 3.5)
unset arrow
unset label
plot '$work/wake.dat' using 1:5 with lines lw 1.2 lc rgb '#2a7a2a', \\
     '' using 1:6 with lines lw 1.2 lc rgb '#2a7a2a', \\
     '' using 1:7 with lines lw 1.2 lc rgb '#2a7a2a'
unset multiplot
set output
"
    puts "wrote $png from [dict get $run command] ([source_line [list $run]]), wake $wake ns"
}

proc datasheet::plot_efficiency {runs work png} {
    variable track_corners
    variable efficiency_limit
    set used {}
    set rows {}
    set index 0
    foreach corner $track_corners {
        set run [run $runs track $corner]
        lappend used $run
        set efficiency [dict get [figures [file join [dict get $run folder] run.log] {eff_pct}] eff_pct]
        lappend rows [list $index $corner $efficiency [format %.1f $efficiency]]
        incr index
    }
    write_rows $work/efficiency.dat $rows
    set lowest [least [lmap row $rows { dict create corner [lindex $row 1] value [lindex $row 2] }] value]
    gnuplot $work/efficiency.gp $png "
set title 'Efficiency on the 10 MHz envelope, load power over 3.3 V supply power'
set ylabel 'efficiency (%)'
set yrange \[0:100\]
set xrange \[-0.6:[expr {[llength $rows] - 0.4}]\]
set grid ytics
set style fill solid 0.8 noborder
set boxwidth 0.55
set key top right
plot '$work/efficiency.dat' using 1:3:xtic(2) with boxes lc rgb '#1f4e9a' title 'track bench', \\
     '' using 1:3:4 with labels offset 0,0.8 notitle, \\
     $efficiency_limit with lines lw 2 lc rgb '#b03020' dt 2 title 'limit, at least [format %g $efficiency_limit]%'
set output
"
    puts "wrote $png from the track runs at [join $track_corners {, }] ([source_line $used]),\
        lowest [format %.1f [dict get $lowest value]]% at [dict get $lowest corner]"
}

# The model's error and the transistors' over the agreement window at tt, from the model
# bench, which runs both with the model's parameters from block benches at that corner.
proc datasheet::plot_model {runs work png} {
    set run [run $runs model tt]
    set folder [dict get $run folder]
    set figures [figures [file join $folder command.log] {model_err_rms_mv track_err_rms_mv agreement_pct}]
    set model [table [file join $folder model_10mhz.txt] {time target out i_amp i_ind sw} 100]
    set model [lmap row $model { list [lindex $row 0] [lindex $row 2] [lindex $row 1] }]
    write_rows $work/model.dat [track_rows $model 1.5e-6 2.5e-6]
    set transistors [table [file join $folder track track_window.txt] {time v(pa) v(target)} 100]
    write_rows $work/model_track.dat [track_rows $transistors 1.5e-6 2.5e-6]
    set model_error [format %.1f [dict get $figures model_err_rms_mv]]
    set track_error [format %.1f [dict get $figures track_err_rms_mv]]
    set agreement [format %.1f [dict get $figures agreement_pct]]
    gnuplot $work/model.gp $png "
set grid
set xrange \[1.5:2.5\]
set xlabel 'time (us)'
set ylabel 'OUT - target (mV)'
set key top right
set title 'Tracking error at tt, 10 MHz envelope: model against transistors ($agreement% apart in RMS)'
plot '$work/model_track.dat' using 1:4 with lines lw 2 lc rgb '#1f4e9a' title 'transistors, $track_error mV RMS', \\
     '$work/model.dat' using 1:4 with lines lw 1 lc rgb '#b03020' title 'model, $model_error mV RMS'
set output
"
    puts "wrote $png from [dict get $run command] ([source_line [list $run]]), agreement $agreement%"
}

# MAIN
proc datasheet::main {arguments} {
    if {[llength $arguments] != 2} { error "usage: tclsh scripts/datasheet.tcl RUNS DOC" }
    lassign $arguments runs doc
    if {![file isdirectory $runs]} { error "no folder $runs" }
    if {![file isdirectory $doc]} { error "no folder $doc" }
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }
    set work [file join $runs plots]
    file mkdir $work
    plot_track $runs $work [file join $doc datasheet_track.png]
    plot_loop $runs $work [file join $doc datasheet_loop.png]
    plot_wake $runs $work [file join $doc datasheet_wake.png]
    plot_efficiency $runs $work [file join $doc datasheet_efficiency.png]
    plot_model $runs $work [file join $doc datasheet_model.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
