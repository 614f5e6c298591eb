# Procedures shared by the table scripts and the model's bench.

# A script stops at its first error, with its own name in front of the message.
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# A file that can't be opened reads as empty, so the caller decides what is missing.
proc read_text {path} {
    if {[catch {open $path r} channel]} { return "" }
    set text [read $channel]
    close $channel
    return $text
}
