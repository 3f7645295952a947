# Start-up settling time

source [file join $root scripts measure.tcl]
set measure::progress ""

set settle_script [file join $root scripts settle.tcl]
set startup_names {time vdiff sig_out ref_out}
set op_names {vdd vdiff sig_out ref_out}

# Ramp to final + step over 1 us, then an exponential back to final
proc startup {final step tau} {
    set rows {}
    for {set i 0} {$i <= 1600} {incr i} {
        set time [expr {$i * 5e-9}]
        if {$time <= 1e-6} {
            set share [expr {$time / 1e-6}]
            set vdiff [expr {$share * ($final + $step)}]
            set sig [expr {$share * 1.0}]
        } else {
            set vdiff [expr {$final + $step * exp(-($time - 1e-6) / $tau)}]
            set sig [expr {0.9 + 0.1 * exp(-($time - 1e-6) / 0.2e-6)}]
        }
        lappend rows [list $time $vdiff $sig 0.85]
    }
    return $rows
}

# Settled, a dip to zero from 1 to 2 us, then the startup ramp ending at event_end
proc dip {final step tau event_end} {
    set ramp_start [expr {$event_end - 1e-6}]
    set rows [list [list 0.0 $final 0.9 0.85] [list 1e-6 $final 0.9 0.85] {2e-6 0.0 0.0 0.0}]
    foreach row [startup $final $step $tau] {
        lset row 0 [expr {[lindex $row 0] + $ramp_start}]
        lappend rows $row
    }
    return $rows
}

# Write both files into a fresh folder
proc startup_files {name rows point {stem startup}} {
    set dir [folder $name]
    write_table [file join $dir $stem.txt] $::startup_names $rows
    write_table [file join $dir ${stem}_op.txt] $::op_names [list $point]
    return $dir
}

case "settle: exponential from above" {
    set settle [measure::settle_time [startup 0.2 0.05 0.3e-6] {{1.8 0.2 0.9 0.85}} 1e-6]
    expect_near $settle [expr {0.3e-6 * log(50)}] 2e-9
}

case "settle: exponential from below, twice as slow" {
    set settle [measure::settle_time [startup 0.2 -0.05 0.6e-6] {{1.8 0.2 0.9 0.85}} 1e-6]
    expect_near $settle [expr {0.6e-6 * log(50)}] 2e-9
}

case "settle: negative final value" {
    set settle [measure::settle_time [startup -0.2 0.02 0.3e-6] {{1.8 -0.2 0.9 0.85}} 1e-6]
    expect_near $settle [expr {0.3e-6 * log(20)}] 2e-9
}

case "settle: settled at the end of the ramp" {
    set settle [measure::settle_time [startup 0.2 0.0005 0.3e-6] {{1.8 0.2 0.9 0.85}} 1e-6]
    expect_equal $settle 0.0
}

case "settle: final within 1 mV of the operating point passes" {
    set settle [measure::settle_time [startup 0.2 0.05 0.3e-6] {{1.8 0.2009 0.9009 0.8491}} 1e-6]
    expect_near $settle [expr {0.3e-6 * log(50)}] 2e-9
}

case "settle: final away from the operating point fails" {
    expect_error {measure::settle_time [startup 0.2 0.05 0.3e-6] {{1.8 0.202 0.9 0.85}} 1e-6} \
        "outp - outn ends at 0.200000 V, the operating point gives 0.202000 V"
}

case "settle: signal TIA away from the operating point fails" {
    expect_error {measure::settle_time [startup 0.2 0.05 0.3e-6] {{1.8 0.2 0.902 0.85}} 1e-6} "sig_out ends at *"
}

case "settle: reference TIA away from the operating point fails" {
    expect_error {measure::settle_time [startup 0.2 0.05 0.3e-6] {{1.8 0.2 0.9 0.848}} 1e-6} "ref_out ends at *"
}

case "settle: output near zero fails" {
    expect_error {measure::settle_time [startup 0.008 0.05 0.3e-6] {{1.8 0.008 0.9 0.85}} 1e-6} "*within 10 mV of zero"
    expect_error {measure::settle_time [startup -0.008 0.05 0.3e-6] {{1.8 -0.008 0.9 0.85}} 1e-6} "*within 10 mV of zero"
}

case "settle: two operating points fail" {
    expect_error {measure::settle_time [startup 0.2 0.05 0.3e-6] {{1.8 0.2 0.9 0.85} {1.8 0.2 0.9 0.85}} 1e-6} "*holds 2 rows, not 1"
}

case "settle: waveform ending in the ramp fails" {
    expect_error {measure::settle_time [lrange [startup 0.2 0.05 0.3e-6] 0 150] {{1.8 0.15 0.75 0.85}} 1e-6} "waveform ends before the ramp does"
}

# Post script

case "settle.tcl: ngspice supply ramp into an RC lag" {
    set dir [simulate_case startup_rc.cir startup_rc]
    lassign [post $::settle_script $dir] code output message
    expect_equal $code 0
    regexp {^settle_us = (\S+)$} $output -> settle
    expect_near $settle [expr {0.3 * log(0.9 * 0.3 * (1 - exp(-1 / 0.3)) / 1e-3)}] 0.002
}

case "settle.tcl: written waveform" {
    set dir [startup_files settle_good [startup 0.2 0.05 0.3e-6] {1.8 0.2 0.9 0.85}]
    lassign [post $::settle_script $dir] code output message
    expect_equal $code 0
    expect_equal $output "settle_us = [format %.4f [expr {0.3 * log(50)}]]"
}

foreach file {startup startup_op} {
    case "settle.tcl: missing $file.txt fails" [string map [list FILE $file] {
        set dir [startup_files settle_missing [startup 0.2 0.05 0.3e-6] {1.8 0.2 0.9 0.85}]
        file delete [file join $dir FILE.txt]
        expect_failure $::settle_script $dir "settle: *FILE.txt is missing"
    }]

    foreach kind {empty garbled short} pattern {"is empty" "line * is not a number" "holds 0 rows, fewer than *"} {
        case "settle.tcl: $kind $file.txt fails" [string map [list FILE $file KIND $kind PATTERN $pattern] {
            set dir [startup_files settle_KIND [startup 0.2 0.05 0.3e-6] {1.8 0.2 0.9 0.85}]
            file copy -force [file join $cases KIND FILE.txt] $dir
            expect_failure $::settle_script $dir "settle: *FILE.txt*PATTERN"
        }]
    }
}

# Post script on another bench's files

case "settle.tcl: ngspice supply dip into an RC lag, from the return" {
    set dir [simulate_case dip_rc.cir dip_rc]
    lassign [post $::settle_script $dir {dip 13e-6}] code output message
    expect_equal $code 0
    regexp {^settle_us = (\S+)$} $output -> settle
    expect_near $settle [expr {0.3 * log(0.9 * 0.3 * (1 - exp(-1 / 0.3)) / 1e-3)}] 0.002
}

case "settle.tcl: written dip, from the return" {
    set dir [startup_files settle_dip [dip 0.2 0.05 0.3e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
    lassign [post $::settle_script $dir {dip 13e-6}] code output message
    expect_equal $code 0
    regexp {^settle_us = (\S+)$} $output -> settle
    expect_near $settle [expr {0.3 * log(50)}] 0.001
}

case "settle.tcl: written dip, twice as slow" {
    set dir [startup_files settle_dip_slow [dip 0.2 -0.05 0.6e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
    lassign [post $::settle_script $dir {dip 13e-6}] code output message
    expect_equal $code 0
    regexp {^settle_us = (\S+)$} $output -> settle
    expect_near $settle [expr {0.6 * log(50)}] 0.001
}

case "settle.tcl: the event's end sets the reference" {
    set dir [startup_files settle_dip_early [dip 0.2 0.05 0.3e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
    lassign [post $::settle_script $dir {dip 12e-6}] code output message
    expect_equal $code 0
    regexp {^settle_us = (\S+)$} $output -> settle
    expect_near $settle [expr {1 + 0.3 * log(50)}] 0.001
}

case "settle.tcl: named files, not the startup files" {
    set dir [startup_files settle_named [startup 0.2 0.05 0.3e-6] {1.8 0.2 0.9 0.85}]
    expect_failure $::settle_script $dir "settle: *dip.txt is missing" {dip 13e-6}
}

foreach file {dip dip_op} {
    case "settle.tcl: missing $file.txt fails" [string map [list FILE $file] {
        set dir [startup_files settle_dip_missing [dip 0.2 0.05 0.3e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
        file delete [file join $dir FILE.txt]
        expect_failure $::settle_script $dir "settle: *FILE.txt is missing" {dip 13e-6}
    }]
}

foreach file {dip dip_op} source {startup startup_op} {
    case "settle.tcl: garbled $file.txt fails" [string map [list FILE $file SOURCE $source] {
        set dir [startup_files settle_dip_garbled [dip 0.2 0.05 0.3e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
        file copy -force [file join $cases garbled SOURCE.txt] [file join $dir FILE.txt]
        expect_failure $::settle_script $dir "settle: *FILE.txt*is not a number" {dip 13e-6}
    }]
}

case "settle.tcl: waveform ending before the event's end fails" {
    set dir [startup_files settle_dip_late [dip 0.2 0.05 0.3e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
    expect_failure $::settle_script $dir "settle: waveform ends before the ramp does" {dip 40e-6}
}

foreach arguments {dip {dip 13e-6 1} {dip 13us} {dip 0} {dip -13e-6} {../dip 13e-6} {"" 13e-6}} \
        pattern {"expected no arguments*" "expected no arguments*" "*is not a time in seconds" \
        "*is not a time in seconds" "*is not a time in seconds" "*is not a file stem" "*is not a file stem"} {
    case "settle.tcl: arguments '$arguments' fail" [string map [list ARGUMENTS [list $arguments] PATTERN $pattern] {
        set dir [startup_files settle_arguments [dip 0.2 0.05 0.3e-6 13e-6] {1.8 0.2 0.9 0.85} dip]
        expect_failure $::settle_script $dir "settle: PATTERN" ARGUMENTS
    }]
}
