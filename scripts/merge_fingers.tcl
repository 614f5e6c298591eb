set usage "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice SCHEMATIC.spice MERGED.spice"
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv source schematic target

# SPICE NUMBERS
proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text - number suffix]} {
        error "not a number: $text"
    }
    set result [expr {double($number)}]
    if {$suffix ne ""} {set result [expr {$result * [dict get $scale [string tolower $suffix]]}]}
    return $result
}

proc parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {error "a MOS line needs four nets and a model: $line"}
    lassign $words name drain gate source bulk model
    set sizes {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word - key text]} {error "not a parameter: $word in $line"}
        dict set sizes [string tolower $key] $text
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {error "$name has no $key"}
    }
    return [list $name $drain $gate $source $bulk $model $sizes]
}

# READ
# Continuation lines join their card.
proc read_cards {path} {
    if {[catch {open $path r} channel]} {error "cannot read $path"}
    set lines [split [read $channel] \n]
    close $channel
    set cards {}
    foreach line $lines {
        regsub {\s*;.*$} $line {} line
        if {[string match +* $line]} {
            if {![llength $cards]} {error "$path begins with a continuation line"}
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    if {![llength [lsearch -all -regexp $cards {^\.subckt\s}]]} {error "$path holds no .subckt"}
    return $cards
}

proc is_mos {card} {
    return [regexp -nocase {^x\S*\s.*\ssg13_(lv|hv)_(n|p)mos(\s|$)} $card]
}

proc group_key {model gate bulk drain source length times} {
    return [list [string tolower $model] $gate $bulk {*}[lsort [list $drain $source]] \
        [format %.4e $length] [format %.4e $times]]
}

if {[catch {
    set cards [read_cards $source]
    set reference [read_cards $schematic]
} problem]} {
    puts stderr $problem
    exit 1
}

# SCHEMATIC INSTANCES
# Each group of fingers is split into the schematic's instances of that device, so
# that every instance keeps its own mismatch draw (the input pair has four a side).
set instances {}
foreach card $reference {
    if {![is_mos $card]} continue
    if {[catch {
        lassign [parse_device $card] name drain gate source bulk model sizes
        set times [expr {[dict exists $sizes m] ? [value [dict get $sizes m]] : 1}]
        set key [group_key $model $gate $bulk $drain $source [value [dict get $sizes l]] $times]
        dict lappend instances $key [value [dict get $sizes w]]
    } problem]} {
        puts stderr "$schematic: $problem"
        exit 1
    }
}

# MERGE
# Fingers in parallel (same model, gate, bulk, length and multiplier, source and drain
# in either order) become one device, or one for each schematic instance, filled in
# turn up to its width. Width, junction areas and perimeters add, and ng counts the
# fingers. A finger drawn the other way round adds its source side to the drain side.
set output {}
set merged {}
set filled {}
set count 0
foreach card $cards {
    if {![is_mos $card]} {
        lappend output [list line $card]
        continue
    }
    if {[catch {parse_device $card} device]} {
        puts stderr $device
        exit 1
    }
    lassign $device name drain gate source bulk model sizes
    if {[catch {
        set width [value [dict get $sizes w]]
        set length [value [dict get $sizes l]]
        set fingers [expr {[dict exists $sizes ng] ? [value [dict get $sizes ng]] : 1}]
        set times [expr {[dict exists $sizes m] ? [value [dict get $sizes m]] : 1}]
        set junction {}
        foreach key {ad as pd ps} {
            dict set junction $key [expr {[dict exists $sizes $key] ? [value [dict get $sizes $key]] : 0.0}]
        }
    } problem]} {
        puts stderr "$name: $problem"
        exit 1
    }
    incr count
    set group [group_key $model $gate $bulk $drain $source $length $times]
    set part 0
    if {[dict exists $instances $group]} {
        set widths [dict get $instances $group]
        if {![dict exists $filled $group]} {dict set filled $group [lrepeat [llength $widths] 0.0]}
        set sums [dict get $filled $group]
        while {$part < [llength $widths] - 1 && [lindex $sums $part] >= 0.999 * [lindex $widths $part]} {incr part}
        lset sums $part [expr {[lindex $sums $part] + $width}]
        dict set filled $group $sums
    }
    set key [list {*}$group $part]
    if {![dict exists $merged $key]} {
        set others [dict remove $sizes w l ng m ad as pd ps]
        dict set merged $key [dict create name $name drain $drain gate $gate source $source bulk $bulk \
            model $model length $length times $times width 0.0 fingers 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 others $others]
        lappend output [list device $key]
    }
    set entry [dict get $merged $key]
    set flipped [expr {$drain ne [dict get $entry drain]}]
    dict set entry width [expr {[dict get $entry width] + $width}]
    dict set entry fingers [expr {[dict get $entry fingers] + $fingers}]
    foreach {side other} {ad as pd ps as ad ps pd} {
        set add [dict get $junction [expr {$flipped ? $other : $side}]]
        dict set entry $side [expr {[dict get $entry $side] + $add}]
    }
    dict set merged $key $entry
}
if {$count == 0} {
    puts stderr "$source holds no MOS device"
    exit 1
}

# WRITE
set channel [open $target w]
foreach item $output {
    lassign $item kind content
    if {$kind eq "line"} {
        puts $channel $content
        continue
    }
    set entry [dict get $merged $content]
    set text [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [dict get $entry name] [dict get $entry drain] [dict get $entry gate] [dict get $entry source] \
        [dict get $entry bulk] [dict get $entry model] [dict get $entry width] [dict get $entry length] \
        [expr {round([dict get $entry fingers])}] [dict get $entry ad] [dict get $entry as] \
        [dict get $entry pd] [dict get $entry ps]]
    if {[dict get $entry times] != 1} {append text [format " m=%.6g" [dict get $entry times]]}
    dict for {key text_value} [dict get $entry others] {append text " $key=$text_value"}
    puts $channel $text
}
close $channel
puts "merged $count fingers into [dict size $merged] devices"
