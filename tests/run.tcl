# Runs the project's own tests and ends with a count of passed and failed cases.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set known_misses {}

proc check {name condition {detail ""}} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $name $detail"
    }
}

proc run_tool {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [pwd] build tests]
file mkdir $scratch

foreach test [lsort [glob tests/test_*.tcl]] {
    source $test
}

foreach miss $known_misses { puts "known miss: $miss" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
