# Procedures of the model's parameter extraction: block figures, fits and the model's figures.
# Each raises an error on a bad input, and scripts/model.tcl turns it into a failed bench.

# COMPLEX ARITHMETIC
# A complex number is a list of its real and imaginary parts.
proc c_add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c_sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c_scale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }
proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}
proc c_inv {a} { c_div {1.0 0.0} $a }

# Squared distance of two complex numbers on a log scale: gain in nepers and phase in radians.
proc c_log_distance {a b} {
    set ratio [c_div $a $b]
    lassign $ratio re im
    set magnitude [expr {log(hypot($re, $im))}]
    set phase [expr {atan2($im, $re)}]
    expr {$magnitude * $magnitude + $phase * $phase}
}

# BLOCK FIGURES
# Every line "name = number" of a log, the last one winning as in the benches' own reading.
proc read_figures {path} {
    if {[catch {open $path r} channel]} { error "cannot read $path" }
    set figures [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { close $channel; error "$path: $name is '$value', not a number" }
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc figure {figures name source} {
    if {![dict exists $figures $name]} { error "$source printed no $name" }
    return [dict get $figures $name]
}

# Rows of ngspice's wrdata with one scale and a header: frequency, real, imaginary.
proc read_response {path} {
    if {[catch {open $path r} channel]} { error "cannot read $path" }
    gets $channel header
    if {[llength $header] != 3} { close $channel; error "$path: header '$header' does not name three columns" }
    set rows {}
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} { close $channel; error "$path: row $row has [llength $line] columns" }
        foreach value $line {
            if {![string is double -strict $value]} { close $channel; error "$path: row $row holds '$value'" }
        }
        if {[llength $rows] > 0 && [lindex $line 0] <= [lindex $rows end 0]} {
            close $channel
            error "$path: frequency does not rise at row $row"
        }
        lappend rows [list [lindex $line 0] [list [lindex $line 1] [lindex $line 2]]]
    }
    close $channel
    if {[llength $rows] < 20} { error "$path holds [llength $rows] points, too few to fit" }
    return $rows
}

# LOOP OF THE MODEL
# The op-amp is a first stage gbw / (s/2pi + pole1), an output-stage pole, and an output
# resistance into the load: the PA's 20 ohm and 100 pF, and the inductor with its series
# resistance. The loop gain divides by the closed-loop gain of 2.
set ::model_load {20.0 100e-12 1e-6 3.14}

# Kept for each frequency, because the fits ask for it thousands of times.
proc load_admittance {s} {
    set key [lindex $s 1]
    if {[info exists ::load_cache($key)]} { return $::load_cache($key) }
    lassign $::model_load r_load c_load l_buck r_buck
    set inductor [c_add [c_scale $s $l_buck] [list $r_buck 0.0]]
    set ::load_cache($key) [c_add [c_add [list [expr {1.0 / $r_load}] 0.0] [c_scale $s $c_load]] [c_inv $inductor]]
}

proc amplifier {s gbw pole1 pole2} {
    set pi [expr {acos(-1.0)}]
    set first [c_div [list [expr {2.0 * $pi * $gbw}] 0.0] [c_add $s [list [expr {2.0 * $pi * $pole1}] 0.0]]]
    set second [c_inv [c_add {1.0 0.0} [c_scale $s [expr {1.0 / (2.0 * $pi * $pole2)}]]]]
    c_mul $first $second
}

proc loop_gain {frequency parameters} {
    lassign $parameters gbw pole1 pole2 ro
    set s [list 0.0 [expr {2.0 * acos(-1.0) * $frequency}]]
    set load [c_inv [load_admittance $s]]
    set divider [c_div $load [c_add $load [list $ro 0.0]]]
    c_scale [c_mul [amplifier $s $gbw $pole1 $pole2] $divider] 0.5
}

# From SW to OUT in closed loop, with the feed-forward into the feedback node:
# (ff_cap s + ff_res wd s / (s + wb)) / (s + wd) of SW - OUT.
proc feedforward {s ff_cap ff_res ff_corner ff_block} {
    set pi [expr {acos(-1.0)}]
    set wd [list [expr {2.0 * $pi * $ff_corner}] 0.0]
    set wb [list [expr {2.0 * $pi * $ff_block}] 0.0]
    set blocked [c_div $s [c_add $s $wb]]
    set numerator [c_add [c_scale $s $ff_cap] [c_mul [c_scale $wd $ff_res] $blocked]]
    c_div $numerator [c_add $s $wd]
}

proc ripple_transfer {frequency loop feed} {
    lassign $loop gbw pole1 pole2 ro
    lassign $::model_load r_load c_load l_buck r_buck
    set s [list 0.0 [expr {2.0 * acos(-1.0) * $frequency}]]
    set amp [amplifier $s $gbw $pole1 $pole2]
    set fed [c_mul $amp [feedforward $s {*}$feed]]
    set coil [c_inv [c_add [c_scale $s $l_buck] [list $r_buck 0.0]]]
    set numerator [c_sub $coil [c_scale $fed [expr {1.0 / $ro}]]]
    set own [c_add [c_add [c_scale $s $c_load] [list [expr {1.0 / $r_load}] 0.0]] $coil]
    set through [c_scale [c_add [c_sub [c_scale $amp 0.5] $fed] {1.0 0.0}] [expr {1.0 / $ro}]]
    c_div $numerator [c_add $own $through]
}

# NELDER-MEAD
# Minimises cost over the logarithms of positive parameters, a fixed number of steps.
proc nelder_mead {cost start {steps 2000} {spread 0.5}} {
    set count [llength $start]
    set points [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + $spread}]
        lappend points $point
    }
    set values {}
    foreach point $points { lappend values [{*}$cost $point] }

    for {set step 0} {$step < $steps} {incr step} {
        set order [lsort -real -indices $values]
        set sorted_points {}
        set sorted_values {}
        foreach i $order {
            lappend sorted_points [lindex $points $i]
            lappend sorted_values [lindex $values $i]
        }
        set points $sorted_points
        set values $sorted_values

        set centre [lrepeat $count 0.0]
        foreach point [lrange $points 0 end-1] {
            for {set i 0} {$i < $count} {incr i} {
                lset centre $i [expr {[lindex $centre $i] + [lindex $point $i] / $count}]
            }
        }
        set worst [lindex $points end]
        set reflected [vector_along $centre $worst -1.0]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [vector_along $centre $worst -2.0]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [vector_along $centre $worst 0.5]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set j 1} {$j <= $count} {incr j} {
                    set point [vector_along $best [lindex $points $j] 0.5]
                    lset points $j $point
                    lset values $j [{*}$cost $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
}

# centre + factor * (other - centre)
proc vector_along {centre other factor} {
    set result {}
    foreach c $centre o $other { lappend result [expr {$c + $factor * ($o - $c)}] }
    return $result
}

proc exp_all {logs} {
    set values {}
    foreach value $logs { lappend values [expr {exp($value)}] }
    return $values
}

proc log_all {values} {
    set logs {}
    foreach value $values {
        if {$value <= 0} { error "a fit cannot start from $value" }
        lappend logs [expr {log($value)}]
    }
    return $logs
}

# LOOP FIT
# Over 100 kHz to 300 MHz, where the loop gain is above about 0.1, so the fit weighs the
# envelope band and the crossover.
proc loop_cost {rows logs} {
    set parameters [exp_all $logs]
    set sum 0.0
    foreach row $rows {
        lassign $row frequency measured
        set sum [expr {$sum + [c_log_distance [loop_gain $frequency $parameters] $measured]}]
    }
    return $sum
}

proc band {rows low high} {
    set kept {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency >= $low && $frequency <= $high} { lappend kept $row }
    }
    if {[llength $kept] < 10} { error "[llength $kept] points between $low and $high Hz, too few to fit" }
    return $kept
}

# Starts from a few output resistances and keeps the best; returns gbw pole1 pole2 ro and the
# RMS misfit per point in nepers.
proc fit_loop {rows} {
    set rows [band $rows 1e5 3e8]
    set best {}
    foreach ro {3.0 30.0} {
        foreach pole2 {3e8 1e9} {
            set start [log_all [list [expr {124e6 * (1.0 + $ro / 15.0)}] 1e5 $pole2 $ro]]
            lassign [nelder_mead [list loop_cost $rows] $start 400] logs value
            if {$best eq {} || $value < [lindex $best 1]} { set best [list $logs $value] }
        }
    }
    lassign $best logs value
    lassign [nelder_mead [list loop_cost $rows] $logs 600 0.1] logs value
    list [exp_all $logs] [expr {sqrt($value / [llength $rows])}]
}

# FEED-FORWARD FIT
# Over 5 to 50 MHz, the band of the switching ripple and its first harmonics.
proc feedforward_cost {rows loop logs} {
    set feed [exp_all $logs]
    set sum 0.0
    foreach row $rows {
        lassign $row frequency measured
        set sum [expr {$sum + [c_log_distance [ripple_transfer $frequency $loop $feed] $measured]}]
    }
    return $sum
}

proc fit_feedforward {rows loop} {
    set rows [band $rows 5e6 5e7]
    set best {}
    foreach ff_cap {0.003 0.01} {
        foreach ff_res {0.002 0.02} {
            foreach ff_corner {3e6 1e7} {
                set start [log_all [list $ff_cap $ff_res $ff_corner 3e5]]
                lassign [nelder_mead [list feedforward_cost $rows $loop] $start 300] logs value
                if {$best eq {} || $value < [lindex $best 1]} { set best [list $logs $value] }
            }
        }
    }
    lassign $best logs value
    lassign [nelder_mead [list feedforward_cost $rows $loop] $logs 600 0.1] logs value
    list [exp_all $logs] [expr {sqrt($value / [llength $rows])}]
}

# MODEL FIGURES
# Lines "name = number" that the model's bench prints, each required.
proc model_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(model_[a-z_]+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} { error "the model printed $name = '$value'" }
            dict set figures $name $value
        }
    }
    foreach name {model_err_rms_mv model_opamp_irms_pct model_eff_pct} {
        if {![dict exists $figures $name]} { error "the model printed no $name" }
    }
    return $figures
}

# Model against transistors on RMS tracking error, in percent of the transistors' figure.
proc agreement_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} { error "tracking error '$value' is not a number" }
    }
    if {$transistors <= 0 || $model <= 0} { error "tracking errors must be positive, not $model and $transistors" }
    expr {100.0 * abs($model - $transistors) / $transistors}
}
