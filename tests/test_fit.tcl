# Model fit

source [file join $root scripts fit.tcl]
source [file join $root scripts model.tcl]

# A TIA with every element of the model, near the drawn one at tt
set truth [dict create gin 2.2e-6 cin 0.38e-12 gf 9.7e-6 cf 56e-15 cc 0.9e-12 grb 2.5e-6 \
    cgp 66e-15 cgd 1.1e-15 gmn 1.4e-3 gmp 0.9e-3 go 30e-6 co 0.37e-12 cm 22e-15 cx 0.14e-12 gx 48e-6]

# Points of both drives, with a 1 pF photodiode on the input
proc synthetic {parameters {distort {}}} {
    set points {}
    for {set k 0} {$k <= 43} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 10.0)}]
        set omega [expr {2 * $fit::pi * $frequency}]
        foreach {input output} {1.0 0.0 0.0 1.0} {
            lassign [fit::tia_solve $parameters $frequency $input $output 1e-12] vin vgate vout
            if {$distort ne "" && $input > 0 && $frequency > 10e6} {
                set vout [fit::mul [list $distort 0] $vout]
            }
            set current [fit::sub [list $input 0] [fit::mul [list 0 [expr {$omega * 1e-12}]] $vin]]
            lappend points [list $frequency $current [list $output 0] $vin $vgate $vout]
        }
    }
    return $points
}

# Closed-loop transimpedance rows {frequency re im} with the photodiode
proc closed_loop {parameters} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 20.0)}]
        lappend rows [list $frequency {*}[lindex [fit::tia_solve $parameters $frequency 1.0 0.0 1e-12] 2]]
    }
    return $rows
}

case "fit: least squares of an exact system" {
    set values [fit::lstsq {{1 0} {0 1e-12} {1 1e-12}} {2 3 5}]
    expect_near [lindex $values 0] 2.0 1e-9
    expect_near [expr {[lindex $values 1] / 3e12}] 1.0 1e-9
}

case "fit: least squares fails on a dependent column" {
    expect_error {fit::lstsq {{1 2} {2 4} {3 6}} {1 2 3}} "*cannot be told apart*"
}

case "fit: TIA returns RF, CF and the closed loop within 1 %" {
    set fitted [fit::tia [synthetic $::truth] 1e-12]
    foreach name {gf cf gmn} {
        set ratio [expr {[dict get $fitted $name] / [dict get $::truth $name]}]
        if {abs($ratio - 1) > 0.01} {
            error "$name off by [format %.2f [expr {100 * ($ratio - 1)}]] %"
        }
    }
    lassign [fit::bandwidth [closed_loop $::truth]] want_bandwidth want_peaking want_low
    lassign [fit::bandwidth [closed_loop $fitted]] got_bandwidth got_peaking got_low
    expect_near [expr {$got_bandwidth / $want_bandwidth}] 1.0 0.01
    expect_near [expr {$got_low / $want_low}] 1.0 0.01
}

case "fit: a response doubled above 10 MHz fails the fit's own check" {
    set points [synthetic $::truth 2.0]
    set fitted [fit::tia $points 1e-12]
    if {[fit::tia_error $fitted $points 1e-12] <= $fit::tolerance} {
        error "the fit absorbed a factor of 2"
    }
}

case "fit: twice CF moves the bandwidth past the model row's 10 %" {
    set doubled $::truth
    dict set doubled cf [expr {2 * [dict get $::truth cf]}]
    lassign [fit::bandwidth [closed_loop $::truth]] want
    lassign [fit::bandwidth [closed_loop $doubled]] got
    if {abs($got - $want) / $want < 0.10} {
        error "twice CF moved the bandwidth by only [format %.1f [expr {100 * abs($got - $want) / $want}]] %"
    }
}

case "fit: post-amplifier poles and zero within 1 %" {
    set known [dict create gain 2.16 z1 0.3e-9 p1 2.0e-9 p2 0.5e-18]
    set points {}
    foreach frequency {1e4 1e5 1e6 1e7 3e7 1e8 2e8} {
        set vin [list 0.3 [expr {-1e-9 * $frequency}]]
        lappend points [list $frequency $vin [fit::mul [fit::post_response $known $frequency] $vin]]
    }
    set fitted [fit::post $points]
    foreach name {gain z1 p1 p2} {
        expect_near [expr {[dict get $fitted $name] / [dict get $known $name]}] 1.0 0.01
    }
    expect_near [fit::post_error $fitted $points] 0.0 1e-6
}

case "fit: post-amplifier output doubled at one point fails the check" {
    set known [dict create gain 2.16 z1 0.3e-9 p1 2.0e-9 p2 0.5e-18]
    set points {}
    foreach frequency {1e4 1e5 1e6 1e7 3e7 1e8 2e8} {
        set vout [fit::post_response $known $frequency]
        if {$frequency == 3e7} {
            set vout [fit::mul {2 0} $vout]
        }
        lappend points [list $frequency {1 0} $vout]
    }
    # either the fit refuses the points or its own check trips
    if {![catch {fit::post $points} fitted] && [fit::post_error $fitted $points] <= $fit::tolerance} {
        error "the fit absorbed a factor of 2"
    }
}

case "fit: front end refined back onto a known response" {
    set post [dict create gain 2.07 z1 1.9e-9 p1 3.5e-9 p2 2.4e-18]
    set rows {}
    for {set k 0} {$k <= 43} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 10.0)}]
        lappend rows [list $frequency {*}[fit::front_response $::truth $post $frequency 1e-12]]
    }
    set tia $::truth
    dict set tia cf [expr {1.05 * [dict get $::truth cf]}]
    dict set post p1 [expr {0.95 * [dict get $post p1]}]
    expect_equal [expr {[fit::front_error $tia $post $rows 1e-12] > 0.01}] 1
    lassign [fit::front_refine $tia $post $rows 1e-12 {cf co gmp cx} {p1 p2}] tia post
    if {[fit::front_error $tia $post $rows 1e-12] > 0.001} {
        error "the refined front end misses by [format %.2f [expr {100 * [fit::front_error $tia $post $rows 1e-12]}]] %"
    }
}

case "fit: noise terms within 1 %" {
    set known [dict create white 7.7e-25 flicker 2.2e-20 voltage 2.1e-17]
    set points {}
    foreach frequency {2e4 1e5 5e5 1e6 3e6 1e7 2e7} {
        set weight [expr {(2 * $fit::pi * $frequency * 1.4e-12) ** 2}]
        set density [expr {sqrt(7.7e-25 + 2.2e-20 / $frequency + 2.1e-17 * $weight)}]
        lappend points [list $frequency $density $weight]
    }
    set fitted [fit::noise $points]
    foreach name {white flicker voltage} {
        expect_near [expr {[dict get $fitted $name] / [dict get $known $name]}] 1.0 0.01
    }
}

case "fit: bandwidth and peaking of a known second-order response" {
    # Q = 0.8: peaking 20 log10(Q / sqrt(1 - 1/(4 Q^2))) and a -3 dB point of 1.2716 f0
    set rows {}
    set q 0.8
    for {set k 0} {$k <= 300} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 60.0)}]
        set x [expr {$frequency / 20e6}]
        lappend rows [list $frequency {*}[fit::div {1 0} [list [expr {1 - $x * $x}] [expr {$x / $q}]]]]
    }
    lassign [fit::bandwidth $rows] bandwidth peaking low
    expect_near $peaking [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q * $q)))}] 0.01
    set a [expr {1 - 1 / (2 * $q * $q)}]
    expect_near [expr {$bandwidth / 20e6}] [expr {sqrt($a + sqrt($a * $a + 1))}] 0.005
}

case "fit: a response that never falls 3 dB fails" {
    expect_error {fit::bandwidth {{1e4 1 0} {1e6 1 0} {1e8 0.9 0}}} "*never falls 3 dB*"
}

case "model: figures read from an ngspice log" {
    set dir [folder model_log]
    set path [file join $dir run.log]
    deck::write $path "Note: something\nsig_vin = 0.641115\ndac0 = 3.59601E-12\n"
    set values [model_values $path {sig_vin dac0}]
    expect_near [dict get $values dac0] 3.59601e-12 1e-20
}

case "model: a missing figure in the log fails" {
    set dir [folder model_missing]
    set path [file join $dir run.log]
    deck::write $path "sig_vin = 0.641115\n"
    expect_error {model_values $path {sig_vin dac31}} "*no line 'dac31 = ...'*"
}

case "model: a garbled figure in the log fails" {
    set dir [folder model_garbled]
    set path [file join $dir run.log]
    deck::write $path "sig_vin = 0.64.1115\n"
    expect_error {model_values $path {sig_vin}} "*is not a number*"
}

case "model: no log fails" {
    expect_error {model_values [file join $scratch nothing.log] {sig_vin}} "*cannot read*"
}

case "model.tcl: no run folder fails" {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        catch {unset env($name)}
    }
    if {![catch {exec tclsh [file join $root scripts model.tcl]} message]} {
        error "model.tcl passed without a run folder"
    }
    expect_equal [string match "*SIGNOFF_HEADER is not set*" $message] 1
}
