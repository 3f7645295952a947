# Lane receive slicer

set here [file dirname [info script]]
source [file join $here measure.tcl]
source [file join $here prbs.tcl]

# The loop is settled by the operating point, so no bit is excluded
set settle_bits 0
set threshold 0.0
set levels {0.3 1 3 10}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set bits [prbs::sequence $prbs::count]
    set t0 [expr {$prbs::idle * 1e-9}]
    set ui [expr {$prbs::ui * 1e-9}]
    set edge [expr {$prbs::edge * 1e-9}]
    set total 0

    # slice each light level and read its eye
    foreach level $levels {
        set name [string map {. p} $level]
        puts "lane_receive: $level uA peak to peak"
        set path [file join $env(SIGNOFF_DIR) lane_receive_$level]
        set rows [measure::read_table $path {time vdiff} 2]
        set errors [measure::slice_errors $rows $bits $t0 $ui $threshold $settle_bits]
        set latency [measure::latency $rows $bits $t0 $ui $edge 0.01]
        set eye [measure::eye_opening $rows $bits $t0 $ui 0 $settle_bits]
        puts "errors_$name = $errors"
        puts [format "crossing_ns_%s = %.3f" $name [expr {$latency * 1e9}]]
        puts [format "eye_mv_%s = %.1f" $name [expr {$eye * 1e3}]]
        incr total $errors
    }
    puts "errors = $total"
} message]} {
    puts stderr "lane_receive: $message"
    exit 1
}
