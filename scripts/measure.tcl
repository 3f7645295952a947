# Bench measurements

namespace eval measure {
    variable progress stdout
    variable pi [expr {acos(-1)}]
}

proc measure::say {text} {
    variable progress
    if {$progress ne ""} {
        puts $progress $text
        flush $progress
    }
}

proc measure::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e30}]
}

# Files

# Read a file that ngspice wrote with wrdata under wr_singlescale and
# wr_vecnames. Its header must match the name patterns one for one (a complex
# vector has two columns and so appears twice), and every other line must hold
# exactly that many numbers.
proc measure::read_table {path names least} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set lines [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set matched [expr {[llength $header] == [llength $names]}]
    foreach word $header pattern $names {
        if {$matched && ![string match $pattern $word]} {
            set matched 0
        }
    }
    if {!$matched} {
        error "$path: header '[join $header]' is not '[join $names]'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path line $number: [llength $words] fields, not [llength $names]"
        }
        set row {}
        foreach word $words {
            if {![is_number $word]} {
                error "$path line $number: '$word' is not a number"
            }
            lappend row [expr {double($word)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < $least} {
        error "$path holds [llength $rows] rows, fewer than $least"
    }
    return $rows
}

proc measure::check_rising {rows what} {
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$previous ne "" && $x <= $previous} {
            error "$what does not rise at $x"
        }
        set previous $x
    }
}

# Value of a column at x, linear between the rows around it
proc measure::interpolate {rows column x} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$x < [lindex $rows $low 0] || $x > [lindex $rows $high 0]} {
        error "[format %.6g $x] lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $rows $low 0]
    set x1 [lindex $rows $high 0]
    set y0 [lindex $rows $low $column]
    set y1 [lindex $rows $high $column]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Noise

# Highest input noise from fmin to fmax. The sweep must reach both ends, so a
# sweep that stops short of fmax fails instead of reading low.
proc measure::noise_peak {rows fmin fmax} {
    check_rising $rows "frequency"
    set slack 1e-9
    if {[lindex $rows 0 0] > $fmin * (1 + $slack)} {
        error "the sweep starts at [format %.6g [lindex $rows 0 0]] Hz, above [format %.6g $fmin]"
    }
    if {[lindex $rows end 0] < $fmax * (1 - $slack)} {
        error "the sweep ends at [format %.6g [lindex $rows end 0]] Hz, below [format %.6g $fmax]"
    }
    set peak {}
    foreach row $rows {
        lassign $row frequency density
        if {$frequency < $fmin * (1 - $slack) || $frequency > $fmax * (1 + $slack)} {
            continue
        }
        if {$density <= 0} {
            error "noise density [format %.6g $density] at [format %.6g $frequency] Hz"
        }
        if {$peak eq "" || $density > [lindex $peak 1]} {
            set peak [list $frequency $density]
        }
    }
    return $peak
}

# Receive

proc measure::slice_errors {rows bits t0 ui threshold settle_bits} {
    check_rising $rows "time"
    if {$settle_bits < 0 || $settle_bits >= [llength $bits]} {
        error "$settle_bits settling bits leave nothing to slice"
    }
    set last [expr {$t0 + ([llength $bits] - 0.5) * $ui}]
    if {[lindex $rows end 0] < $last} {
        error [format "waveform ends at %.6g s, before the last slice at %.6g s" [lindex $rows end 0] $last]
    }

    set errors 0
    for {set k $settle_bits} {$k < [llength $bits]} {incr k} {
        set value [interpolate $rows 1 [expr {$t0 + ($k + 0.5) * $ui}]]
        set bit [expr {$value > $threshold ? 1 : 0}]
        if {$bit != [lindex $bits $k]} {
            incr errors
        }
    }
    say "receive: [expr {[llength $bits] - $settle_bits}] bits sliced, first $settle_bits excluded as settling time"
    return $errors
}

# First and last index of the first longest run of one value
proc measure::longest_run {bits value} {
    set best {}
    set length 0
    set start 0
    for {set k 0} {$k <= [llength $bits]} {incr k} {
        if {$k < [llength $bits] && [lindex $bits $k] == $value} {
            continue
        }
        if {$k - $start > $length} {
            set length [expr {$k - $start}]
            set best [list $start [expr {$k - 1}]]
        }
        set start [expr {$k + 1}]
    }
    return $best
}

# Latency runs from the 50 % point of the first rising input edge to where
# outp - outn first gets halfway from its idle level (read as that edge starts)
# to its settled one-level (read as the longest run of ones ends).
proc measure::latency {rows bits t0 ui edge least_step} {
    check_rising $rows "time"

    # find the first rising input edge
    set first [lsearch -exact $bits 1]
    if {$first < 0} {
        error "the pattern has no rising edge"
    }
    set start [expr {$t0 + $first * $ui}]

    # read the idle and settled levels
    set run [longest_run $bits 1]
    set settled [expr {$t0 + ([lindex $run 1] + 1) * $ui}]
    set idle [interpolate $rows 1 $start]
    set one [interpolate $rows 1 $settled]
    set step [expr {$one - $idle}]
    if {$step < $least_step} {
        error [format "outp - outn steps by %.1f mV from idle to one, less than %.1f mV, so it has no edge" \
            [expr {$step * 1e3}] [expr {$least_step * 1e3}]]
    }

    # interpolate the halfway crossing
    set middle [expr {$idle + $step / 2}]
    set previous [list $start $idle]
    foreach row $rows {
        lassign $row time value
        if {$time <= $start} {
            continue
        }
        if {$value >= $middle} {
            lassign $previous time0 value0
            set crossing [expr {$time0 + ($time - $time0) * ($middle - $value0) / ($value - $value0)}]
            say [format "receive: idle %.1f mV, one %.1f mV, halfway at %.3f ns after the input edge at %.1f ns" \
                [expr {$idle * 1e3}] [expr {$one * 1e3}] [expr {($crossing - $start) * 1e9}] [expr {$start * 1e9}]]
            return [expr {$crossing - $start - $edge / 2}]
        }
        set previous $row
    }
    error "outp - outn never gets halfway to its one-level"
}

# Lowest sampled one less highest sampled zero, at the UI centres plus a delay
proc measure::eye_opening {rows bits t0 ui delay settle_bits} {
    check_rising $rows "time"
    if {$settle_bits < 0 || $settle_bits >= [llength $bits]} {
        error "$settle_bits settling bits leave nothing to sample"
    }

    set lowest_one {}
    set highest_zero {}
    for {set k $settle_bits} {$k < [llength $bits]} {incr k} {
        set value [interpolate $rows 1 [expr {$t0 + ($k + 0.5) * $ui + $delay}]]
        if {[lindex $bits $k]} {
            if {$lowest_one eq "" || $value < $lowest_one} {
                set lowest_one $value
            }
        } elseif {$highest_zero eq "" || $value > $highest_zero} {
            set highest_zero $value
        }
    }
    if {$lowest_one eq "" || $highest_zero eq ""} {
        error "the sampled bits hold no one or no zero"
    }
    say [format "receive: eye sampled %.3f ns after the UI centres" [expr {$delay * 1e9}]]
    return [expr {$lowest_one - $highest_zero}]
}

# Loop gain

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# loop.txt: frequency, re(Tv), im(Tv), re(Ti), im(Ti), under the header "frequency tv tv ti ti"
# Tv = -v(driver side) / v(load side) with the series voltage injected, and
# Ti = -i(from driver) / i(into load) with the current injected. T is then the
# return ratio, positive at low frequency in a negative-feedback loop, and
# the margin is 180 degrees plus its phase where |T| falls through 1.
proc measure::phase_margin {rows} {
    variable pi
    check_rising $rows "frequency"
    if {[lindex $rows 0 0] <= 0} {
        error "frequencies must be positive"
    }

    # combine both injections
    set points {}
    set previous {}
    foreach row $rows {
        lassign $row frequency tv_re tv_im ti_re ti_im
        set tv [list $tv_re $tv_im]
        set ti [list $ti_re $ti_im]
        set product [complex_multiply $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1}] [lindex $product 1]]
        set denominator [list [expr {$tv_re + $ti_re + 2}] [expr {$tv_im + $ti_im}]]
        if {[catch {complex_divide $numerator $denominator} loop]} {
            error "Tv + Ti + 2 is zero at $frequency Hz"
        }
        lassign $loop re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "T is zero at $frequency Hz"
        }
        set raw [expr {atan2($im, $re) * 180 / $pi}]

        # unwrap the phase from the lowest frequency up
        if {$previous eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous}]
            set phase [expr {[lindex $points end 2] + $step - 360 * round($step / 360.0)}]
        }
        set previous $raw
        lappend points [list $frequency $magnitude $phase]
    }

    set start [lindex $points 0 2]
    if {abs($start) > 90} {
        error [format "T has a phase of %.1f deg at the lowest frequency, so it is not the return ratio of a negative-feedback loop" $start]
    }

    # find where |T| first falls through 1
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] f0 m0 p0
        lassign [lindex $points [expr {$i + 1}]] f1 m1 p1
        if {$m0 >= 1 && $m1 < 1} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set crossover [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [dict create margin [expr {180 + $phase}] crossover $crossover]
        }
    }
    error [format "|T| never falls through 1 between %.6g and %.6g Hz" [lindex $points 0 0] [lindex $points end 0]]
}

# Recovery

# Time from start until column 1 of rows {time value} stays within band of
# level. A waveform that ends outside the band has not recovered and fails.
proc measure::recovery_time {rows start level band} {
    check_rising $rows "time"
    if {$band <= 0} {
        error "the band must be positive"
    }
    if {[lindex $rows end 0] <= $start} {
        error [format "the waveform ends at %.6g s, before %.6g s" [lindex $rows end 0] $start]
    }
    if {abs([lindex $rows end 1] - $level) > $band} {
        error [format "the waveform ends %.6g from its level, outside the band of %.6g" \
            [expr {[lindex $rows end 1] - $level}] $band]
    }

    return [band_exit $rows $level $band $start $start]
}

# Start-up

# startup.txt: time, vdiff, sig_out, ref_out under "time vdiff sig_out ref_out".
# startup_op.txt: one wrdata row from an operating point. An op plot has no
# scale, so ngspice writes its first vector in the first column, which is not read.
proc measure::settle_time {rows operating_point ramp_end {tolerance 1e-3} {dead 10e-3}} {
    check_rising $rows "time"
    if {[llength $operating_point] != 1} {
        error "the operating point holds [llength $operating_point] rows, not 1"
    }
    if {[lindex $rows end 0] <= $ramp_end} {
        error "waveform ends before the ramp does"
    }

    # compare the end of the waveform with the operating point
    lassign [lindex $rows end] end final sig_end ref_end
    lassign [lindex $operating_point 0] scale op_diff op_sig op_ref
    foreach {what got want} [list "outp - outn" $final $op_diff "sig_out" $sig_end $op_sig "ref_out" $ref_end $op_ref] {
        if {abs($got - $want) > $tolerance} {
            error [format "%s ends at %.6f V, the operating point gives %.6f V" $what $got $want]
        }
    }
    if {abs($final) < $dead} {
        error [format "outp - outn ends at %.6f V, within %.0f mV of zero" $final [expr {$dead * 1e3}]]
    }

    return [band_exit $rows $final $tolerance $ramp_end]
}

# Time after origin at which the waveform last leaves the band around level,
# interpolated to the band's edge. With a floor, samples before it are not read.
proc measure::band_exit {rows level band origin {floor ""}} {
    set outside -1
    for {set i [expr {[llength $rows] - 1}]} {$i >= 0} {incr i -1} {
        if {$floor ne "" && [lindex $rows $i 0] < $floor} break
        if {abs([lindex $rows $i 1] - $level) > $band} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    lassign [lindex $rows $outside] t0 v0
    lassign [lindex $rows [expr {$outside + 1}]] t1 v1
    set d0 [expr {$v0 - $level}]
    set d1 [expr {$v1 - $level}]
    set edge [expr {$d0 > 0 ? $band : -$band}]
    set settled [expr {$t0 + ($t1 - $t0) * ($d0 - $edge) / ($d0 - $d1)}]
    return [expr {max(0.0, $settled - $origin)}]
}
