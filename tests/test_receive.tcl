# PRBS7 source and receive slicer

source [file join $root scripts measure.tcl]
source [file join $root scripts prbs.tcl]
set measure::progress ""

set receive_script [file join $root scripts receive.tcl]
set bits [prbs::sequence 254]
set t0 2e-6
set ui 40e-9

# Ideal received waveform with 1 ns edges, shifted by a delay
proc received {bits high delay {base 0}} {
    global t0 ui
    set rows [list [list 0 $base]]
    set level 0
    set k 0
    foreach bit [concat $bits 0] {
        if {$bit != $level} {
            set start [expr {$t0 + $k * $ui + $delay}]
            lappend rows [list $start [expr {$base + $level * $high}]] [list [expr {$start + 1e-9}] [expr {$base + $bit * $high}]]
            set level $bit
        }
        incr k
    }
    lappend rows [list [expr {$t0 + ($k + 2) * $ui + $delay}] $base]
    return $rows
}

# Waveform holding one level per bit, with 1 ns edges between bits
proc stepped {levels delay} {
    global t0 ui
    set rows [list [list 0 0] [list [expr {$t0 + $delay}] 0]]
    set k 0
    foreach level $levels {
        set start [expr {$t0 + $k * $ui + $delay}]
        lappend rows [list [expr {$start + 1e-9}] $level] [list [expr {$start + $ui}] $level]
        incr k
    }
    lappend rows [list [expr {$t0 + ($k + 2) * $ui + $delay}] [lindex $levels end]]
    return $rows
}

# Value of a figure that a post script printed
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

proc flip {bits k} {
    return [lreplace $bits $k $k [expr {1 - [lindex $bits $k]}]]
}

proc count_ones {bits} {
    return [tcl::mathop::+ {*}$bits]
}

# PRBS7

case "prbs: period 127 with 64 ones" {
    expect_equal [count_ones [lrange $::bits 0 126]] 64
    expect_equal [lrange $::bits 0 126] [lrange $::bits 127 253]
    for {set shift 1} {$shift < 127} {incr shift} {
        if {[lrange $::bits 0 126] eq [lrange $::bits $shift [expr {$shift + 126}]]} {
            error "repeats after $shift bits"
        }
    }
}

case "prbs: longest runs are seven ones and six zeros" {
    set text [join [lrange $::bits 0 126] ""]
    expect_equal [string first 1111111 $text] [string last 1111111 $text]
    expect_equal [string first 11111111 $text$text] -1
    expect_equal [expr {[string first 000000 $text$text] >= 0}] 1
    expect_equal [string first 0000000 $text$text] -1
}

case "prbs: committed source matches the generator" {
    set path [file join [folder prbs] receive_source.spice]
    prbs::write_source $path
    set handle [open $path r]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $root benches receive_source.spice] r]
    set committed [read $handle]
    close $handle
    expect_equal $committed $fresh
}

case "prbs: source level at each bit centre" {
    set rows {}
    foreach {time current} [prbs::points] {
        lappend rows [list [expr {[string trimright $time n] * 1e-9}] [expr {$current eq "1u" ? 1e-6 : $current}]]
    }
    set k 0
    foreach bit $::bits {
        set time [expr {$::t0 + ($k + 0.5) * $::ui}]
        expect_near [measure::interpolate $rows 1 $time] [expr {$bit * 1e-6}] 1e-15
        incr k
    }
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        if {[lindex $before 1] != [lindex $after 1]} {
            expect_near [expr {[lindex $after 0] - [lindex $before 0]}] 1e-9 1e-15
        }
    }
}

# Slicer

case "receive: clean waveform has no error" {
    set rows [received $::bits 0.2 0]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] 0
}

case "receive: one flipped bit gives exactly one error" {
    set rows [received [flip $::bits 100] 0.2 0]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] 1
}

case "receive: 15 ns delay slices cleanly" {
    set rows [received $::bits 0.2 15e-9]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] 0
}

# Past half a bit the slicer sees the previous bit, so every change is an error.
case "receive: 25 ns delay fails on every change" {
    set changes 0
    set previous 0
    foreach bit $::bits {
        incr changes [expr {$bit != $previous}]
        set previous $bit
    }
    set rows [received $::bits 0.2 25e-9]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] $changes
}

case "receive: inverted waveform fails on every one" {
    set rows [received $::bits -0.2 0]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] [count_ones $::bits]
}

case "receive: threshold sits at 0.1 V" {
    set rows [received $::bits 0.15 0]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] 0
    set rows [received $::bits 0.08 0]
    expect_equal [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0] [count_ones $::bits]
}

case "receive: settling bits are excluded and reported" {
    set rows [received [flip [flip $::bits 1] 240] 0.2 0]
    set measure::progress [open [file join [folder settle_bits] progress.txt] w+]
    set errors [measure::slice_errors $rows $::bits $::t0 $::ui 0.1 3]
    seek $measure::progress 0
    set text [read $measure::progress]
    close $measure::progress
    set measure::progress ""
    expect_equal $errors 1
    expect_equal [string trim $text] "receive: 251 bits sliced, first 3 excluded as settling time"
}

case "receive: waveform ending before the last bit fails" {
    set rows [lrange [received $::bits 0.2 0] 0 end-3]
    expect_error {measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0} "waveform ends at *"
}

case "receive: waveform starting after the first bit fails" {
    set rows [lrange [received $::bits 0.2 0] 1 end]
    expect_error {measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0} "*outside the waveform"
}

case "receive: time that runs backwards fails" {
    set rows [received $::bits 0.2 0]
    set rows [linsert $rows 5 [list 1e-6 0]]
    expect_error {measure::slice_errors $rows $::bits $::t0 $::ui 0.1 0} "time does not rise*"
}

# Latency and eye

case "latency: longest run is the first of the longest" {
    expect_equal [measure::longest_run {1 1 0 1 1 1 0 1 1 1} 1] {3 5}
    expect_equal [measure::longest_run {1 1 1 0 1 1 0 1} 1] {0 2}
    expect_equal [measure::longest_run {0 1 1 1 1 1 1 1} 1] {1 7}
    expect_equal [measure::longest_run {0 0} 1] {}
    set run [measure::longest_run $::bits 1]
    expect_equal [expr {[lindex $run 1] - [lindex $run 0] + 1}] 7
    expect_equal [lrange $::bits [lindex $run 0] [lindex $run 1]] {1 1 1 1 1 1 1}
}

# An idle level under zero tells a halfway point apart from half the one-level.
case "latency: 12 ns delay with an offset gives 12 ns and a full eye" {
    set rows [received $::bits 0.2 12e-9 -0.05]
    set latency [measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1]
    expect_near $latency 12e-9 1e-15
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui 0 0] 0.2 1e-12
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui $latency 0] 0.2 1e-12
}

case "latency: 24 ns delay gives twice the latency and a closed centre eye" {
    set short [measure::latency [received $::bits 0.2 12e-9 -0.05] $::bits $::t0 $::ui 1e-9 0.1]
    set rows [received $::bits 0.2 24e-9 -0.05]
    set latency [measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1]
    expect_near $latency 24e-9 1e-15
    expect_near [expr {$latency / $short}] 2 1e-6
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui 0 0] -0.2 1e-12
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui $latency 0] 0.2 1e-12
}

case "latency: no delay gives zero" {
    set rows [received $::bits 0.2 0]
    expect_near [measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1] 0 1e-15
}

case "latency: flat waveform has no edge and fails" {
    set rows [received $::bits 0 12e-9 0.03]
    expect_error {measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1} "outp - outn steps by 0.0 mV*no edge"
}

case "latency: step under the least step fails" {
    set rows [received $::bits 0.08 12e-9]
    expect_error {measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1} "outp - outn steps by 80.0 mV*no edge"
}

case "latency: inverted waveform fails" {
    set rows [received $::bits -0.2 12e-9]
    expect_error {measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1} "outp - outn steps by -200.0 mV*no edge"
}

case "latency: pattern without a one fails" {
    set zeros [lrepeat 254 0]
    set rows [received $::bits 0.2 12e-9]
    expect_error {measure::latency $rows $zeros $::t0 $::ui 1e-9 0.1} "the pattern has no rising edge"
}

case "latency: waveform ending before the longest run fails" {
    set rows [lrange [received $::bits 0.2 12e-9] 0 30]
    expect_error {measure::latency $rows $::bits $::t0 $::ui 1e-9 0.1} "*outside the waveform"
}

case "eye: weakest one and strongest zero in both orders" {
    set ones [lsearch -all -exact $::bits 1]
    set zeros [lsearch -all -exact $::bits 0]
    foreach {one_a one_b zero_a zero_b} {0.15 0.17 0.04 0.02 0.17 0.15 0.02 0.04} {
        set levels [lmap bit $::bits {expr {$bit * 0.2}}]
        set levels [lreplace $levels [lindex $ones 3] [lindex $ones 3] $one_a]
        set levels [lreplace $levels [lindex $ones end-3] [lindex $ones end-3] $one_b]
        set levels [lreplace $levels [lindex $zeros 3] [lindex $zeros 3] $zero_a]
        set levels [lreplace $levels [lindex $zeros end-3] [lindex $zeros end-3] $zero_b]
        expect_near [measure::eye_opening [stepped $levels 0] $::bits $::t0 $::ui 0 0] 0.11 1e-12
    }
}

case "eye: delay moves the samples" {
    set rows [stepped [lmap bit $::bits {expr {$bit * 0.2}}] 30e-9]
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui 0 0] -0.2 1e-12
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui 30e-9 0] 0.2 1e-12
    expect_near [measure::eye_opening $rows $::bits $::t0 $::ui 15e-9 0] 0.2 1e-12
}

case "eye: pattern without a zero fails" {
    set rows [received $::bits 0.2 0]
    expect_error {measure::eye_opening $rows [lrepeat 254 1] $::t0 $::ui 0 0} "*no one or no zero"
}

case "eye: delay past the end of the waveform fails" {
    set rows [received $::bits 0.2 0]
    expect_error {measure::eye_opening $rows $::bits $::t0 $::ui 200e-9 0} "*outside the waveform"
}

# Post script

case "receive.tcl: ngspice through an RC gives no error" {
    set dir [simulate_case receive_rc.cir receive_rc]
    lassign [post $::receive_script $dir] code output message
    expect_equal $code 0
    expect_equal [figure $output errors] 0
}

case "receive.tcl: written waveform with one flipped bit" {
    set dir [folder receive_flip]
    write_table [file join $dir receive.txt] {time vdiff} [received [flip $::bits 7] 0.2 0]
    lassign [post $::receive_script $dir] code output message
    expect_equal $code 0
    expect_equal [figure $output errors] 1
}

case "receive.tcl: missing file fails" {
    expect_failure $::receive_script [folder receive_missing] "receive: *receive.txt is missing"
}

case "receive.tcl: empty file fails" {
    expect_failure $::receive_script [file join $cases empty] "receive: *receive.txt is empty"
}

case "receive.tcl: garbled file fails" {
    expect_failure $::receive_script [file join $cases garbled] "receive: *line 3: '1.2000O000e-03' is not a number"
}

case "receive.tcl: short file fails" {
    expect_failure $::receive_script [file join $cases short] "receive: waveform ends at 3e-06 s*"
}

case "receive.tcl: file without a header fails" {
    set dir [folder receive_header]
    write_table [file join $dir receive.txt] {time v(outp)} [received $::bits 0.2 0]
    expect_failure $::receive_script $dir "receive: *header 'time v(outp)' is not 'time vdiff'"
}

case "receive.tcl: ngspice through an RC gives its latency and eye" {
    set dir [simulate_case receive_rc.cir receive_rc_eye]
    lassign [post $::receive_script $dir] code output message
    expect_equal $code 0

    # A 1 ns ramp into 8 ns reaches half its step 6.050 ns after the ramp starts.
    expect_near [figure $output latency_ns] 5.550 0.01
    expect_near [figure $output eye_centre_mv] 165.0 0.2
    expect_near [figure $output eye_delayed_mv] 182.5 0.2
}

case "receive.tcl: written waveform with 12 ns and 24 ns of delay" {
    set dir [folder receive_delay]
    write_table [file join $dir receive.txt] {time vdiff} [received $::bits 0.2 12e-9 -0.05]
    lassign [post $::receive_script $dir] code output message
    expect_equal $code 0
    expect_equal [figure $output errors] 0
    expect_equal [figure $output latency_ns] 12.000
    expect_equal [figure $output eye_centre_mv] 200.0
    expect_equal [figure $output eye_delayed_mv] 200.0

    write_table [file join $dir receive.txt] {time vdiff} [received $::bits 0.2 24e-9 -0.05]
    lassign [post $::receive_script $dir] code output message
    expect_equal $code 0
    expect_equal [figure $output latency_ns] 24.000
    expect_equal [figure $output eye_centre_mv] -200.0
    expect_equal [figure $output eye_delayed_mv] 200.0
}

case "receive.tcl: flat waveform fails after counting its errors" {
    set dir [folder receive_flat]
    write_table [file join $dir receive.txt] {time vdiff} [received $::bits 0 0 0.03]
    lassign [post $::receive_script $dir] code output message
    expect_equal $code 1
    expect_equal [figure $output errors] [count_ones $::bits]
    expect_equal [string match "receive: outp - outn steps by 0.0 mV*no edge" $message] 1
    expect_error {figure $output latency_ns} "no latency_ns*"
}

case "prbs: PRBS15 has period 32767 with 16384 ones and a longest run of 15 ones" {
    set bits [prbs::lfsr 15 65534]
    expect_equal [lrange $bits 0 32766] [lrange $bits 32767 end]
    expect_equal [llength [lsearch -all [lrange $bits 0 32766] 1]] 16384
    lassign [measure::longest_run [lrange $bits 0 32766] 1] first last
    expect_equal [expr {$last - $first + 1}] 15
}

# Lane receive slicer

set lane_script [file join $root scripts lane_receive.tcl]

proc lane_waves {dir flipped_level} {
    foreach level {0.3 1 3 10} {
        set bits $::bits
        if {$level eq $flipped_level} {
            set bits [flip $bits 9]
        }
        write_table [file join $dir lane_receive_$level] {time vdiff} [received $bits 0.28 13e-9 -0.14]
    }
}

case "lane_receive.tcl: four clean levels give no error" {
    set dir [folder lane_clean]
    lane_waves $dir none
    lassign [post $::lane_script $dir] code output message
    expect_equal $code 0
    expect_equal [figure $output errors] 0
    expect_equal [figure $output errors_0p3] 0
    expect_equal [figure $output crossing_ns_10] 13.000
    expect_equal [figure $output eye_mv_1] 280.0
}

case "lane_receive.tcl: a flipped bit at 3 uA counts once" {
    set dir [folder lane_flip]
    lane_waves $dir 3
    lassign [post $::lane_script $dir] code output message
    expect_equal $code 0
    expect_equal [figure $output errors_3] 1
    expect_equal [figure $output errors_10] 0
    expect_equal [figure $output errors] 1
}

case "lane_receive.tcl: a missing level fails" {
    set dir [folder lane_missing]
    lane_waves $dir none
    file delete [file join $dir lane_receive_10]
    expect_failure $::lane_script $dir "lane_receive: *lane_receive_10 is missing"
}
