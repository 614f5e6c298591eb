# ENVELOPE TARGETS
proc pwl_values {path source} {
    set text [read_file $path]
    set start [string first "$source " $text]
    set stop [string first ")" $text $start]
    set values {}
    foreach {- time value} [regexp -all -inline {\n\+ (\S+) (\S+)} [string range $text $start $stop]] {
        lappend values $value
    }
    return $values
}

proc statistics {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $values]}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($square / [llength $values])}]]
}

# One tone has a known answer: 1.6 V plus 0.636 V at 500 kHz, unclipped.
lassign [run_tool tclsh scripts/envelope.tcl 1 1 one_tone $scratch/one_tone.spice] status text
check envelope_one_tone_runs [expr {$status == 0}] $text
set values [pwl_values $scratch/one_tone.spice Vtarget]
check envelope_length [expr {[llength $values] == 3501}] [llength $values]
lassign [statistics [lrange $values 1500 3499]] mean rms
check envelope_one_tone_mean [expr {abs($mean - 1.6) < 0.002}] $mean
check envelope_one_tone_rms [expr {abs($rms - 0.45) < 0.005}] $rms
check envelope_one_tone_period [expr {abs([lindex $values 1500] - [lindex $values 3500]) < 1e-4}]
check envelope_one_tone_half_period [expr {abs([lindex $values 1500] + [lindex $values 2500] - 3.2) < 1e-4 && abs([lindex $values 1500] - [lindex $values 2500]) > 0.1}]
set halves [pwl_values $scratch/one_tone.spice Vhalf]
check envelope_half_scale [expr {abs([lindex $halves 2000] * 2 - [lindex $values 2000]) < 1e-4}]
check envelope_holds_before_start [expr {[lindex $values 0] == [lindex $values 1000] && [lindex $values 1000] != [lindex $values 1100]}]

# The committed cases are what the generator writes.
foreach {tones seed name} {20 1 envelope_10mhz 40 2 envelope_20mhz} {
    lassign [run_tool tclsh scripts/envelope.tcl $tones $seed $name $scratch/$name.spice] status text
    check envelope_${name}_committed [expr {$status == 0 && [read_file $scratch/$name.spice] eq [read_file tests/cases/$name.spice]}]
    set values [pwl_values tests/cases/$name.spice Vtarget]
    lassign [statistics [lrange $values 1500 3499]] mean rms
    check envelope_${name}_level [expr {abs($mean - 1.6) < 0.02 && $rms > 0.40 && $rms < 0.46}] "$mean $rms"
    set low 9
    set high -9
    foreach value $values { set low [expr {min($low, $value)}]; set high [expr {max($high, $value)}] }
    check envelope_${name}_clipped [expr {$low >= 0.5 && $high <= 2.5}]
}

foreach arguments {{0 1 bad} {x 1 bad} {40 y bad} {40 1}} {
    lassign [run_tool tclsh scripts/envelope.tcl {*}$arguments $scratch/bad.spice] status text
    check envelope_rejects_[join $arguments _] [expr {$status != 0}] $text
}
