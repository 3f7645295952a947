# Loop-break netlists

source [file join $root scripts loopnet.tcl]

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc case_body {name} {
    return [lindex [loopnet::subckt [case_text $name] tia_core] 1]
}

proc schematic_widths {} {
    return [loopnet::widths [case_body loopnet_cells.spice] out_sig]
}

case "loopnet: reads ports and joins continuation lines" {
    lassign [loopnet::subckt [case_text loopnet_cells.spice] tia_core] ports body
    expect_equal $ports {in_sig out_sig in_ref out_ref pbias vdd vss}
    expect_equal [llength $body] 8
    expect_equal [lindex $body 0] "XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29"
}

case "loopnet: adds the widths on the signal output only" {
    expect_equal [schematic_widths] {nfet 20.0 pfet 10.0}
}

case "loopnet: reads widths as written" {
    foreach {parameters want} {
        {W=10 L=0.6} 10.0
        {w=0.42 l=0.6} 0.42
        {w=5 l=0.6 m=2} 10.0
        {w=5 l=0.6 mult=4} 20.0
    } {
        set words [concat X0 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 $parameters]
        expect_near [loopnet::width $words] $want 1e-9
    }
}

case "loopnet: a width it cannot read fails" {
    expect_error {loopnet::width {X0 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.6}} \
        "*cannot read the width of X0 ({wn})*"
    expect_error {loopnet::width {X0 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w=10m l=0.6}} \
        "*cannot read the width of X0 (10m)*"
    expect_error {loopnet::width {X0 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w=10u l=0.6}} \
        "*cannot read the width of X0 (10u)*"
    expect_error {loopnet::width {X0 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 l=0.6}} \
        "*X0 has no width*"
}

case "loopnet: moves every signal finger whichever way it is written" {
    set body [case_body loopnet_magic.spice]
    set broken [loopnet::break_drains $body out_sig drv_sig {in_sig gp_sig} [schematic_widths]]
    expect_equal [lrange [lindex $broken 0] 0 4] {X0 vss in_sig drv_sig vss}
    expect_equal [lrange [lindex $broken 1] 0 4] {X1 drv_sig in_sig vss vss}
    expect_equal [lrange [lindex $broken 3] 0 4] {X3 vdd gp_sig drv_sig vdd}
    foreach index {0 1 2 3 4} {
        expect_equal [lindex $broken $index] [string map {out_sig drv_sig} [lindex $body $index]]
    }
    expect_equal [lrange $broken 5 end] [lrange $body 5 end]
}

case "loopnet: the schematic core breaks against its own widths" {
    set handle [open [file join $root cells tia_core.spice]]
    set body [lindex [loopnet::subckt [read $handle] tia_core] 1]
    close $handle
    set broken [loopnet::break_drains $body out_sig drv_sig {in_sig gp_sig} \
        [loopnet::widths $body out_sig]]
    set changed {}
    set inverter {}
    foreach before $body after $broken {
        set name [lindex $before 0]
        if {$before ne $after} {
            lappend changed $name
        }
        if {[string match XM*_sig $name]} {
            lappend inverter $name
        }
    }
    expect_equal $changed $inverter
}

case "loopnet: a finger left on the output fails" {
    expect_error {loopnet::break_drains [case_body loopnet_left.spice] out_sig drv_sig \
        {in_sig gp_sig} [schematic_widths]} "*X9 still on net out_sig*"
}

case "loopnet: widths that do not add up fail" {
    expect_error {loopnet::break_drains [case_body loopnet_short.spice] out_sig drv_sig \
        {in_sig gp_sig} [schematic_widths]} "*moved 5 um of pfet off net out_sig, the schematic has 10 um*"
}

case "loopnet: a schematic with one drain kind on the net fails" {
    lassign [loopnet::subckt [case_text loopnet_cells.spice] half] ports body
    expect_error {loopnet::break_drains [case_body loopnet_magic.spice] out_sig drv_sig \
        {in_sig gp_sig} [loopnet::widths $body out_sig]} "*schematic has no pfet drain on net out_sig*"
}

case "loopnet: a break net already in use fails" {
    expect_error {loopnet::break_drains [case_body loopnet_magic.spice] out_sig rf1_sig \
        {in_sig gp_sig} [schematic_widths]} "*net rf1_sig is already in use*"
}

case "loopnet: a netlist without tia_core fails" {
    expect_error {loopnet::subckt ".subckt tia in out\nXMN out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n" tia_core} \
        "*no subcircuit tia_core*"
}

case "loopnet: a subcircuit without .ends fails" {
    expect_error {loopnet::subckt ".subckt tia_core in_sig out_sig\nX0 out_sig in_sig 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n" tia_core} "*no .ends*"
}

case "loopnet: an empty netlist fails" {
    expect_error {loopnet::subckt "" tia_core} "*no subcircuit tia_core*"
}

case "loopnet: retargets one instance and keeps its nets" {
    lassign [loopnet::subckt [case_text loopnet_cells.spice] vantia] ports body
    set moved [loopnet::retarget $body Xcore tia_core_v]
    expect_equal [lindex $moved 0] "Xcore in sig_out ref_in ref_out pbias vdd vss tia_core_v"
    expect_equal [lindex $moved 1] [lindex $body 1]
}

case "loopnet: retargeting a missing instance fails" {
    lassign [loopnet::subckt [case_text loopnet_cells.spice] vantia] ports body
    expect_error {loopnet::retarget $body Xsig tia_core_v} "*found 0 times*"
}

case "loopnet: written subcircuit reads back the same" {
    lassign [loopnet::subckt [case_text loopnet_magic.spice] tia_core] ports body
    set broken [loopnet::break_drains $body out_sig drv_sig {in_sig gp_sig} [schematic_widths]]
    lappend broken "Vinj out_sig drv_sig dc 0 ac 1" "Iinj 0 drv_sig dc 0 ac 0"
    set text [loopnet::format tia_core_v $ports $broken]
    lassign [loopnet::subckt $text tia_core_v] again_ports again_body
    expect_equal $again_ports $ports
    expect_equal $again_body $broken
}
