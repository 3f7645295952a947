# Core netlist

source [file join $root scripts coregen.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Parse one half of tia_core back into tia's own names, sa and sb dropped
# unless asked for
proc core_half {text suffix {ends 0}} {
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
        if {!$ends} {
            set parameters [lsearch -all -inline -not -regexp $parameters {^s[ab]=}]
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

case "coregen: both halves carry the same sa and sb, finger by finger" {
    set core [read_text [file join $root cells tia_core.spice]]
    set sig [core_half $core sig 1]
    if {[llength [lsearch -all -regexp $sig { sa=[0-9.]+ sb=[0-9.]+$}]] != 12} {
        error "not every MOS of the signal half carries sa and sb: $sig"
    }
    expect_equal [core_half $core ref 1] $sig
}

case "coregen: sa and sb are the finger plan's, in microns" {
    set core [read_text [file join $root cells tia_core.spice]]
    expect_equal [regexp -inline -line {^XMN1_sig .*$} $core] \
        [list "XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=1.18 sb=18.98"]
    expect_equal [regexp -inline -line {^XMP4_ref .*$} $core] \
        [list "XMP4_ref out_ref gp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=2.06 sb=2.65"]
}

case "fingers: a finger's distances to its island's ends" {
    set distances [lmap pair [fingers::distances {dummy sig sig dummy} 0.3] {format "%.2f %.2f" {*}$pair}]
    expect_equal $distances {{0.29 2.06} {0.88 1.47} {1.47 0.88} {2.06 0.29}}
}

case "coregen: a plan whose halves see different ends fails" {
    set tia ".subckt tia in out pbias vdd vss\nXM1 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3\n.ends\n"
    expect_error {coregen::netlist $tia {pfet {{dummy sig ref ref dummy}}}} "*different diffusion ends*"
    expect_error {coregen::netlist $tia {pfet {{sig dummy ref dummy dummy}}}} "*different diffusion ends*"
}

case "coregen: a plan with another finger count fails" {
    set tia ".subckt tia in out pbias vdd vss\nXM1 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3\n.ends\n"
    expect_error {coregen::netlist $tia {pfet {{dummy sig sig ref ref dummy}}}} "*2 pfet fingers a side, tia has 1*"
    expect_error {coregen::netlist $tia {nfet {{dummy sig ref dummy}}}} "*no pfet*"
}

case "coregen: a changed size in one half is caught" {
    set core [read_text [file join $root cells tia_core.spice]]
    set changed [regsub {(XCF1_ref in_ref out_ref sky130_fd_pr__cap_mim_m3_1 w=)[0-9.]+} $core {\19.9}]
    if {$changed eq $core} {
        error "the test could not change XCF1_ref"
    }
    expect_equal [expr {[core_half $changed ref] eq [core_half $changed sig]}] 0
}

case "coregen: maps ports, suffixes internal nets, adds sa and sb and drops wire loads" {
    set tia ".subckt tia in out pbias vdd vss\nXM1 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3\nXR1 gp pbias vss sky130_fd_pr__res_high_po w=0.35 l=270\nCW1 out vss 8f\n.ends\n"
    lassign [coregen::read_subckt [coregen::netlist $tia {pfet {{dummy sig dummy ref dummy}}}] tia_core] ports devices
    expect_equal $ports {in_sig out_sig in_ref out_ref pbias vdd vss}
    expect_equal [lmap words $devices {join $words}] [list \
        "XM1_sig out_sig gp_sig vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 sa=0.88 sb=2.06" \
        "XR1_sig gp_sig pbias vss sky130_fd_pr__res_high_po w=0.35 l=270" \
        "XM1_ref out_ref gp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 sa=0.88 sb=2.06" \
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
