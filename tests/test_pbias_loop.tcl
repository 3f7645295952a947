# pbias follower loop bench

source [file join $root scripts pbias_loop.tcl]

set pbias_loop_script [file join $root scripts pbias_loop.tcl]
set margin_script [file join $root scripts margin.tcl]

proc case_file {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc bias_body {} {
    return [lindex [loopnet::subckt [case_file pbias_loop_bias.spice] bias] 1]
}

# Margin and crossover of T = A0 / ((1 + jf/p1)(1 + jf/p2))
proc two_pole {gain p1 p2} {
    set pi [expr {acos(-1)}]
    set a [expr {1 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1 / ($p1 * $p1) + 1 / ($p2 * $p2)}]
    set c [expr {1 - $gain * $gain}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($crossover / $p1) + atan($crossover / $p2)) * 180 / $pi}]
    return [list $margin $crossover]
}

# Break the follower loop of tests/cases/pbias_loop_follower.spice as the bench
# does, run both injections and read the margin with margin.tcl
proc follower_margin {name parameters} {
    global cases margin_script
    lassign [loopnet::subckt [case_file pbias_loop_follower.spice] loopcell] ports body
    set broken [pbiasloop::move_pin $body XMPF source out drv_out]
    set dir [folder $name]
    file copy [file join $cases .spiceinit] $dir
    set deck [file join $dir follower.sp]
    set channel [open $deck w]
    puts $channel "follower: double injection at the follower's source"
    puts $channel ".param $parameters"
    puts $channel [pbiasloop::injected loopcell $ports $broken out drv_out]
    puts $channel ".include [file join $cases pbias_loop_follower.spice]"
    puts $channel "Vdd vdd 0 0"
    puts $channel "Xv outv vdd 0 loopcell_v"
    puts $channel "Xi outi vdd 0 loopcell_i"
    puts $channel ".control"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "ac dec 100 100 1g"
    puts $channel [pbiasloop::measures outv xv.drv_out v.xi.vinj]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    lassign [post $margin_script $dir] code output message
    if {$code != 0} {
        error "margin.tcl failed: $message"
    }
    regexp -line {^phase_margin_deg = (\S+)$} $output -> margin
    regexp -line {^crossover_mhz = (\S+)$} $output -> crossover
    return [list $margin [expr {$crossover * 1e6}]]
}

case "pbias_loop: moves the follower's source and nothing else" {
    set body [bias_body]
    set broken [pbiasloop::move_pin $body XMPF source pbias drv_pbias]
    expect_equal [lrange [lindex $broken 2] 0 4] {XMPF vdd pdrain drv_pbias vss}
    foreach index {0 1 3 4 5} {
        expect_equal [lindex $broken $index] [lindex $body $index]
    }
}

case "pbias_loop: a follower that is missing or doubled fails" {
    set body [lindex [loopnet::subckt [case_file pbias_loop_nofollower.spice] bias] 1]
    expect_error {pbiasloop::move_pin $body XMPF source pbias drv_pbias} "*XMPF found 0 times"
    set body [bias_body]
    lappend body [lindex $body 2]
    expect_error {pbiasloop::move_pin $body XMPF source pbias drv_pbias} "*XMPF found 2 times"
}

case "pbias_loop: a terminal on another net fails" {
    expect_error {pbiasloop::move_pin [bias_body] XMPF drain pbias drv_pbias} \
        "*the drain of XMPF is on net vdd, not pbias"
    expect_error {pbiasloop::move_pin [bias_body] XMPF anode pbias drv_pbias} "*no terminal called anode"
}

case "pbias_loop: a break net in use or a device that is not a MOS fails" {
    expect_error {pbiasloop::move_pin [bias_body] XMPF source pbias pdrain} "*net pdrain is already in use"
    expect_error {pbiasloop::move_pin [bias_body] XCPB drain pdrain drv} "*XCPB is not a kit MOS"
}

case "pbias_loop: injections go between load and driver, current into the driver" {
    set broken [pbiasloop::move_pin [bias_body] XMPF source pbias drv_pbias]
    set text [pbiasloop::injected bias {ibias pbias} $broken pbias drv_pbias]
    expect_equal [regexp -all {\.subckt bias_v ibias pbias} $text] 1
    expect_equal [regexp -all {\.subckt bias_i ibias pbias} $text] 1
    expect_equal [regexp -all -line {^Vinj pbias drv_pbias dc 0 ac 1$} $text] 1
    expect_equal [regexp -all -line {^Iinj 0 drv_pbias dc 0 ac 1$} $text] 1
}

# First pole at 10 kHz, second at 2 or 0.5 MHz after the follower's own feedback
foreach {label gm2 c2} {"about 68 degrees" 1e-3 87.5e-12 "about 41 degrees" 1e-3 350e-12} {
    case "pbias_loop: two-pole follower loop of $label" [string map [list GM2 $gm2 C2 $c2] {
        set gm1 1e-3
        set r1 100e3
        set c1 159.155e-12
        set r2 10e3
        set gain [expr {$gm1 * $r1 * GM2 * $r2 / (1 + GM2 * $r2)}]
        set pi [expr {acos(-1)}]
        set p1 [expr {1 / (2 * $pi * $r1 * $c1)}]
        set p2 [expr {(1 + GM2 * $r2) / (2 * $pi * $r2 * C2)}]
        lassign [two_pole $gain $p1 $p2] margin crossover
        lassign [follower_margin follower_C2 "gm1=$gm1 r1=$r1 c1=$c1 gm2=GM2 r2=$r2 c2=C2"] got_margin got_crossover
        expect_near $got_margin $margin 1
        expect_near $got_crossover $crossover [expr {0.02 * $crossover}]
    }]
}

# Bench script on netlists that it must refuse
foreach {label file pattern} {
    "missing netlist" nothing.spice "pbias_loop: cannot read *nothing.spice"
    "netlist without the bias cell" garbled/loop.txt "pbias_loop: loopnet: no subcircuit bias"
    "bias cell without its follower" pbias_loop_nofollower.spice "pbias_loop: pbiasloop: instance XMPF found 0 times"
} {
    case "pbias_loop.tcl: $label fails" [string map [list FILE $file PATTERN $pattern] {
        set ::env(SIGNOFF_HEADER) [file join $cases trim_header.spice]
        set ::env(SIGNOFF_NETLIST) [file join $cases FILE]
        set failure [catch {expect_failure $::pbias_loop_script [folder pbias_loop_refused] "PATTERN"} message]
        unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
        if {$failure} {
            error $message
        }
    }]
}
