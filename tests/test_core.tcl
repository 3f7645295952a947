# Core netlist

source [file join $root scripts coregen.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Parse one half of tia_core back into tia's own names
proc core_half {text suffix} {
    lassign [coregen::read_subckt $text tia_core] ports devices
    set back [dict create in_$suffix in out_$suffix out pbias pbias vdd vdd vss vss]
    set half {}
    foreach words $devices {
        if {![string match *_$suffix [lindex $words 0]]} continue
        lassign [loopnet::fields $words] name nets model parameters
        set mapped {}
        foreach net $nets {
            if {[dict exists $back $net]} {
                lappend mapped [dict get $back $net]
            } elseif {[regexp "^(.*)_$suffix\$" $net -> base]} {
                lappend mapped $base
            } else {
                error "net $net of $name belongs to neither half"
            }
        }
        lappend half [join [concat [string range $name 0 end-[expr {[string length $suffix] + 1}]] $mapped $model $parameters]]
    }
    return [lsort $half]
}

# The tia's kit devices, wire loads dropped
proc tia_devices {text} {
    lassign [coregen::read_subckt $text tia] ports devices
    set kept {}
    foreach words $devices {
        if {[coregen::is_kit_device $words]} {
            lappend kept [join $words]
        }
    }
    return [lsort $kept]
}

case "coregen: committed tia_core is what the writer makes from tia" {
    set tia [read_text [file join $root cells tia.spice]]
    expect_equal [coregen::netlist $tia] [read_text [file join $root cells tia_core.spice]]
}

case "coregen: each half of tia_core equals tia without its wire loads" {
    set tia [tia_devices [read_text [file join $root cells tia.spice]]]
    set core [read_text [file join $root cells tia_core.spice]]
    if {[llength $tia] < 10} {
        error "only [llength $tia] devices read from tia"
    }
    expect_equal [core_half $core sig] $tia
    expect_equal [core_half $core ref] $tia
}

case "coregen: a changed size in one half is caught" {
    set core [read_text [file join $root cells tia_core.spice]]
    set changed [regsub {(XCF1_ref in_ref out_ref sky130_fd_pr__cap_mim_m3_1 w=)[0-9.]+} $core {\19.9}]
    if {$changed eq $core} {
        error "the test could not change XCF1_ref"
    }
    expect_equal [expr {[core_half $changed ref] eq [core_half $changed sig]}] 0
}

case "coregen: maps ports, suffixes internal nets and drops wire loads" {
    set tia ".subckt tia in out pbias vdd vss\nXM1 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3\nXR1 gp pbias vss sky130_fd_pr__res_high_po w=0.35 l=270\nCW1 out vss 8f\n.ends\n"
    lassign [coregen::read_subckt [coregen::netlist $tia] tia_core] ports devices
    expect_equal $ports {in_sig out_sig in_ref out_ref pbias vdd vss}
    expect_equal [lmap words $devices {join $words}] [list \
        "XM1_sig out_sig gp_sig vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3" \
        "XR1_sig gp_sig pbias vss sky130_fd_pr__res_high_po w=0.35 l=270" \
        "XM1_ref out_ref gp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3" \
        "XR1_ref gp_ref pbias vss sky130_fd_pr__res_high_po w=0.35 l=270"]
}

case "coregen: an ideal element other than a wire load fails" {
    set tia ".subckt tia in out pbias vdd vss\nR1 in out 100k\n.ends\n"
    expect_error {coregen::netlist $tia} "*neither a kit device nor a wire load*"
}

case "coregen: a missing tia fails" {
    expect_error {coregen::netlist ".subckt other a b\n.ends\n"} "*no subcircuit tia*"
}

case "coregen: a tia without .ends fails" {
    expect_error {coregen::netlist ".subckt tia in out pbias vdd vss\nXM1 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6\n"} "*no .ends*"
}

case "coregen: a tia with other ports fails" {
    expect_error {coregen::netlist ".subckt tia in out vdd\n.ends\n"} "*has ports*"
}
