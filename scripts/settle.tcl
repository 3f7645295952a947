# Start-up bench settling time

source [file join [file dirname [info script]] measure.tcl]

# The startup bench's files and the end of its supply ramp. Another bench
# names its own on the post line, as "settle.tcl STEM END" with END in
# seconds, and its deck writes STEM.txt and STEM_op.txt.
set stem startup
set event_end 1e-6

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    # read the arguments
    if {$argc == 2} {
        lassign $argv stem event_end
    } elseif {$argc != 0} {
        error "expected no arguments, or a file stem and the event's end in seconds, not '[join $argv]'"
    }
    if {![regexp {^[A-Za-z0-9_]+$} $stem]} {
        error "'$stem' is not a file stem"
    }
    if {![measure::is_number $event_end] || $event_end <= 0} {
        error "'$event_end' is not a time in seconds"
    }

    # measure from the end of the event
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) $stem.txt] {time vdiff sig_out ref_out} 2]
    set point [measure::read_table [file join $env(SIGNOFF_DIR) ${stem}_op.txt] {* vdiff sig_out ref_out} 1]
    set settle [measure::settle_time $rows $point $event_end]
    puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
} message]} {
    puts stderr "settle: $message"
    exit 1
}
