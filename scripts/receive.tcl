# Receive bench slicer

set here [file dirname [info script]]
source [file join $here measure.tcl]
source [file join $here prbs.tcl]

# The 2 us idle before the pattern is the settling time, so no bit is excluded.
set settle_bits 0
set threshold 0.1

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) receive.txt] {time vdiff} 2]
    set bits [prbs::sequence $prbs::count]
    set t0 [expr {$prbs::idle * 1e-9}]
    set ui [expr {$prbs::ui * 1e-9}]
    set edge [expr {$prbs::edge * 1e-9}]
    set errors [measure::slice_errors $rows $bits $t0 $ui $threshold $settle_bits]
    puts "errors = $errors"

    # Take an output step smaller than the slicer threshold as no edge at all,
    # because its halfway point would be set by offset rather than by signal.
    set latency [measure::latency $rows $bits $t0 $ui $edge $threshold]
    puts [format "latency_ns = %.3f" [expr {$latency * 1e9}]]

    # measure the eye where the slicer samples and one latency later
    set centre [measure::eye_opening $rows $bits $t0 $ui 0 $settle_bits]
    set delayed [measure::eye_opening $rows $bits $t0 $ui $latency $settle_bits]
    puts [format "eye_centre_mv = %.1f" [expr {$centre * 1e3}]]
    puts [format "eye_delayed_mv = %.1f" [expr {$delayed * 1e3}]]
} message]} {
    puts stderr "receive: $message"
    exit 1
}
