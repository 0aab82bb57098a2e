# A small pair from sca::pair, with the pattern in PAIR_PATTERN and the source
# mode in PAIR_MODE. Writes "done" to PAIR_RESULT, or "error" and the message.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set result [open $env(PAIR_RESULT) w]
if {[catch {
    source [file join $root layout lib pair.tcl]
    drc off
    load pair_case -silent
    if {$env(PAIR_MODE) eq "split"} {
        set nets {da da db db ga ga gb gb sa sa sb sb body vss}
    } else {
        set nets {da da db db ga ga gb gb s vss body vss}
    }
    sca::pair n 0.42 0.15 $env(PAIR_PATTERN) $env(PAIR_MODE) $nets
    puts $result done
} message]} {
    puts $result "error $message"
}
close $result
quit -noprompt
