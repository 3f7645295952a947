# Model fit

source [file join $root model fit.tcl]
source [file join $root model model.tcl]

# A TIA with every element of the model, near the drawn one at tt
set truth [dict create gin 2.2e-6 cin 0.38e-12 gf 9.7e-6 cf 56e-15 cc 0.9e-12 grb 2.5e-6 \
    cgp 66e-15 cgd 1.1e-15 gmn 1.4e-3 gmp 0.9e-3 go 30e-6 co 0.37e-12 cm 22e-15 cx 0.14e-12 gx 48e-6]

# Points of the three drives, with a 1 pF photodiode on the input
proc synthetic {parameters {distort {}}} {
    set points {}
    for {set k 0} {$k <= 43} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 10.0)}]
        set omega [expr {2 * $fit::pi * $frequency}]
        foreach {input gate output} {1.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 1.0} {
            lassign [fit::tia_solve $parameters $frequency $input $output 1e-12 $gate] vin vgate vout
            if {$distort ne "" && $input > 0 && $frequency > 10e6} {
                set vout [fit::mul [list $distort 0] $vout]
            }
            set current [fit::sub [list $input 0] [fit::mul [list 0 [expr {$omega * 1e-12}]] $vin]]
            lappend points [list $frequency $current [list $gate 0] [list $output 0] $vin $vgate $vout]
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

case "fit: TIA returns its elements and the closed loop within 1 %" {
    set fitted [fit::tia [synthetic $::truth] 1e-12]
    foreach name {gf cf gmn gmp cc cgp} {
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

# A post-amplifier with three poles and three zeros, near the fitted one
set post_known [dict create gain 7.3e-4 z1 7.7e-9 z2 3.6e-17 z3 3.7e-26 p1 7.6e-9 p2 3.9e-17 p3 2.6e-26]

proc post_points {known {scale {}}} {
    set points {}
    for {set k 0} {$k <= 43} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 10.0)}]
        set vin [list 0.3 [expr {-1e-9 * $frequency}]]
        set vout [fit::mul [fit::post_response $known $frequency] $vin]
        if {$scale ne "" && $k == 35} {
            set vout [fit::mul [list $scale 0] $vout]
        }
        lappend points [list $frequency $vin $vout]
    }
    return $points
}

case "fit: post-amplifier poles and zeros within 1 %" {
    set points [post_points $::post_known]
    set fitted [fit::post $points]
    foreach name {gain z1 z2 z3 p1 p2 p3} {
        expect_near [expr {[dict get $fitted $name] / [dict get $::post_known $name]}] 1.0 0.01
    }
    expect_near [fit::post_error $fitted $points] 0.0 1e-6
}

case "fit: post-amplifier output doubled at one point fails the check" {
    set points [post_points $::post_known 2.0]
    # either the fit refuses the points or its own check trips
    if {![catch {fit::post $points} fitted] && [fit::post_error $fitted $points] <= $fit::tolerance} {
        error "the fit absorbed a factor of 2"
    }
}

case "fit: a post-amplifier with a pole in the right half-plane is refused" {
    set unstable $::post_known
    dict set unstable p3 [expr {2 * [dict get $::post_known p1] * [dict get $::post_known p2]}]
    expect_error {fit::post [post_points $unstable]} "*right half-plane*"
}

case "fit: output stage returns its resistor and capacitance" {
    set rows {}
    foreach frequency {1e4 1e5 3e5 1e6 2e6 3e6 1e7} {
        set impedance [fit::output_impedance [dict create rl 2790.0 cout 0.374e-12 load 0.5e-12] $frequency]
        lappend rows [list $frequency {*}$impedance]
    }
    set stage [fit::output_stage $rows 3e6 0.5e-12]
    expect_near [expr {[dict get $stage rl] / 2790.0}] 1.0 1e-6
    expect_near [expr {[dict get $stage cout] / 0.374e-12}] 1.0 1e-6
    # the load counted twice leaves no capacitance of its own
    expect_error {fit::output_stage $rows 3e6 1e-12} "*own capacitance*"
}

case "fit: post-amplifier response falls with the load on its outputs" {
    set post [dict merge $::post_known [dict create rl 2790.0 cout 0.374e-12 load 0.5e-12]]
    set light [fit::abs [fit::post_response $post 20e6]]
    dict set post load 1e-12
    set heavy [fit::abs [fit::post_response $post 20e6]]
    # the output pole moves from 65.7 to 41.9 MHz
    set expect [expr {hypot(1, 20e6 / 65.74e6) / hypot(1, 20e6 / 41.90e6)}]
    expect_near [expr {$heavy / $light}] $expect 0.002
}

case "fit: limiting is linear for small inputs and ends at the steered current" {
    expect_near [fit::limit 1e-3 7.0 1.08] 1.08e-3 1e-8
    expect_near [fit::limit 10.0 7.0 1.08] 1.0 1e-6
    expect_near [fit::limit -10.0 7.0 1.08] -1.0 1e-6
}

case "fit: sharpness of a known limiting curve" {
    set points {}
    foreach x {0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.6 2.0 3.0} {
        lappend points [list $x [fit::limit $x 5.5 1.07]]
    }
    lassign [fit::sharpness $points 1.07] sharpness worst
    expect_near $sharpness 5.5 0.01
    expect_near $worst 0.0 1e-4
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
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        catch {unset env($name)}
    }
    if {![catch {exec tclsh [file join $root model model.tcl]} message]} {
        error "model.tcl passed without a run folder"
    }
    expect_equal [string match "*SIGNOFF_HEADER is not set*" $message] 1
}

case "model: recovery time of a known decay" {
    # 0.3 exp(-t / 1 us) after 1 us falls within 10 mV at 1 us ln(30)
    set rows {}
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$k * 1e-8}]
        set value [expr {$time < 1e-6 ? 0.0 : -0.3 * exp(-($time - 1e-6) / 1e-6)}]
        lappend rows [list $time $value]
    }
    expect_near [measure::recovery_time $rows 1e-6 0.0 0.01] [expr {1e-6 * log(30)}] 2e-9
    # a decay from the other side gives the same time
    set mirrored [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
    expect_near [measure::recovery_time $mirrored 1e-6 0.0 0.01] [expr {1e-6 * log(30)}] 2e-9
}

case "model: a waveform that has not recovered fails" {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend rows [list [expr {$k * 1e-8}] [expr {$k > 50 ? 0.05 : 0.0}]]
    }
    expect_error {measure::recovery_time $rows 0.5e-6 0.0 0.01} "*outside the band*"
    expect_error {measure::recovery_time $rows 2e-6 0.0 0.01} "*before*"
}

case "model: rail excess takes the farther excursion, both orders" {
    set inside {{0 0 1.2 1.5 1.8} {1e-9 0 1.8 1.3 1.8}}
    expect_near [model_rail_excess $inside] 0.0 1e-12
    set above {{0 0 1.2 1.5 1.8} {1e-9 0 1.9 1.3 1.8} {2e-9 0 1.85 1.3 1.8}}
    expect_near [model_rail_excess $above] 0.1 1e-9
    expect_near [model_rail_excess [lreverse $above]] 0.1 1e-9
    set below {{0 0 -0.2 1.5 1.8} {1e-9 0 1.7 1.85 1.8}}
    expect_near [model_rail_excess $below] 0.2 1e-9
    expect_near [model_rail_excess [lreverse $below]] 0.2 1e-9
    expect_error {model_rail_excess {}} "*no rows*"
}

case "model: clamp level holds the clipped output where the transistors clip" {
    set level [model_clamp_level 0.003 30e-6 low]
    # the clamp at the transistors' level sources exactly the current
    set knee [dict get $::clamp knee]
    set current [expr {[dict get $::clamp g] * $knee * log(1 + exp(($level - 0.003) / $knee))}]
    expect_near [expr {$current / 30e-6}] 1.0 1e-9
    set high [model_clamp_level 1.776 30e-6 high]
    expect_near [expr {1.776 - $high}] [expr {$level - 0.003}] 1e-12
    expect_error {model_clamp_level 0.003 -1e-6 low} "*does not hold*"
}

case "model: a core netlist without the PMOS gate net fails" {
    set netlist ".subckt tia_core in_sig out_sig in_ref out_ref pbias vdd vss\nX1 out_sig gp_sig vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3\n.ends\n"
    expect_error {model_core $netlist} "*no net gp_ref*"
    set netlist [string map {"out_sig gp_sig" "out_ref gp_ref"} $netlist]
    expect_error {model_core $netlist} "*no net gp_sig*"
}

case "fit: NMOS curvature keeps gm at the operating point and turns off below it" {
    set gmn 1.4e-3
    expect_near [fit::nmos 0.0 $gmn 0.45] 0.0 1e-12
    set slope [expr {([fit::nmos 1e-6 $gmn 0.45] - [fit::nmos -1e-6 $gmn 0.45]) / 2e-6}]
    expect_near [expr {$slope / $gmn}] 1.0 1e-6
    expect_near [expr {[fit::nmos 0.2 $gmn 0.45] / ($gmn * 0.2 * (1 + 0.2 / 0.9))}] 1.0 0.005
    expect_near [expr {[fit::nmos -5.0 $gmn 0.45] / (-$gmn * 0.45 / 2)}] 1.0 0.01
    # a large curvature is the linear inverter
    expect_near [expr {[fit::nmos 0.3 $gmn 1e3] / ($gmn * 0.3)}] 1.0 1e-3
}

case "fit: NMOS curvature of a known gate sweep, and a garbled one" {
    set tia [dict create gmn 1.4e-3 gmp 0.92e-3 go 20e-6 gf 9.7e-6]
    set points {}
    foreach din {-0.12 -0.08 -0.04 0.0 0.05 0.1 0.15 0.2 0.25 0.3} {
        set dout [expr {1.2 * $din}]
        set dgate [expr {-([fit::nmos $din 1.4e-3 0.4] + 20e-6 * $dout - 9.7e-6 * ($din - $dout)) / 0.92e-3}]
        lappend points [list $din $dgate $dout]
    }
    lassign [fit::curvature $points $tia] curve worst
    expect_near [expr {$curve / 0.4}] 1.0 0.01
    expect_near $worst 0.0 1e-3
    # the PMOS gate's move halved at one point leaves a large residual
    lset points 8 1 [expr {[lindex $points 8 1] / 2}]
    lassign [fit::curvature $points $tia] curve worst
    expect_equal [expr {$worst > $fit::tolerance}] 1
    expect_error {fit::curvature [lrange $points 0 3] $tia} "*too few*"
}
