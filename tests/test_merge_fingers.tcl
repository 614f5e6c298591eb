# FINGER MERGING
proc merged_devices {path} {
    set devices {}
    foreach line [split [read_file $path] \n] {
        if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line - name drain gate source bulk model rest]} continue
        set sizes [dict create nets [list $drain $gate $source $bulk] model $model]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] { dict set sizes $key $value }
        dict set devices $name $sizes
    }
    return $devices
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * abs($expected)}]
}

# Three fingers become one device: widths add, and the flipped finger's source
# side joins the drain side.
lassign [run_tool tclsh scripts/merge_fingers.tcl tests/cases/fingers_good.spice tests/cases/fingers_schematic.spice $scratch/fingers_good.spice] status text
check fingers_good_runs [expr {$status == 0}] $text
set devices [merged_devices $scratch/fingers_good.spice]
check fingers_good_count [expr {[dict size $devices] == 3}] $devices
set first [dict get $devices X1]
check fingers_good_nets [expr {[dict get $first nets] eq {a g b vss}}] $first
check fingers_good_width [near [dict get $first w] 7e-6] $first
check fingers_good_fingers [expr {[dict get $first ng] == 3}] $first
check fingers_good_drain_area [near [dict get $first ad] 13e-12] $first
check fingers_good_source_area [near [dict get $first as] 16e-12] $first
check fingers_good_drain_perimeter [near [dict get $first pd] 30e-6] $first
check fingers_good_source_perimeter [near [dict get $first ps] 36e-6] $first
check fingers_good_kept [expr {[dict get $first pre_layout] eq "0"}] $first
check fingers_good_long_apart [expr {[dict exists $devices X4] && [near [dict get $devices X4 w] 2e-6]}] $devices
check fingers_good_pmos_apart [expr {[dict exists $devices X5] && [dict get $devices X5 model] eq "sg13_hv_pmos"}] $devices
check fingers_good_capacitor [expr {[string first "C1 a vss 1.5e-15" [read_file $scratch/fingers_good.spice]] >= 0}]

# With the flipped finger first its orientation leads, and the sides swap.
lassign [run_tool tclsh scripts/merge_fingers.tcl tests/cases/fingers_flipped_first.spice tests/cases/fingers_schematic.spice $scratch/fingers_flipped.spice] status text
set devices [merged_devices $scratch/fingers_flipped.spice]
set first [dict get $devices X2]
check fingers_flipped_nets [expr {$status == 0 && [dict get $first nets] eq {b g a vss}}] $first
check fingers_flipped_drain_area [near [dict get $first ad] 16e-12] $first
check fingers_flipped_source_area [near [dict get $first as] 13e-12] $first

# Two schematic instances take the fingers in turn: X1 and X2 fill the 4 um one.
lassign [run_tool tclsh scripts/merge_fingers.tcl tests/cases/fingers_good.spice tests/cases/fingers_schematic_split.spice $scratch/fingers_split.spice] status text
set devices [merged_devices $scratch/fingers_split.spice]
check fingers_split_runs [expr {$status == 0}] $text
check fingers_split_first [expr {[dict exists $devices X1] && [near [dict get $devices X1 w] 4e-6] && [dict get $devices X1 ng] == 2}] $devices
check fingers_split_second [expr {[dict exists $devices X3] && [near [dict get $devices X3 w] 3e-6] && [dict get $devices X3 ng] == 1}] $devices
check fingers_split_first_area [expr {[dict exists $devices X1] && [near [dict get $devices X1 ad] 6e-12]}] $devices

# Bad inputs fail.
foreach {name path} {
    garbled tests/cases/fingers_garbled.spice
    no_subckt tests/cases/fingers_no_subckt.spice
    missing tests/cases/fingers_missing.spice
    no_devices tests/cases/envelope_10mhz.spice
} {
    lassign [run_tool tclsh scripts/merge_fingers.tcl $path tests/cases/fingers_schematic.spice $scratch/fingers_bad.spice] status text
    check fingers_${name}_fails [expr {$status != 0}] $text
}
lassign [run_tool tclsh scripts/merge_fingers.tcl tests/cases/fingers_good.spice tests/cases/fingers_garbled.spice $scratch/fingers_bad.spice] status text
check fingers_garbled_schematic_fails [expr {$status != 0}] $text
lassign [run_tool tclsh scripts/merge_fingers.tcl tests/cases/fingers_good.spice $scratch/fingers_bad.spice] status text
check fingers_usage_fails [expr {$status != 0}] $text
