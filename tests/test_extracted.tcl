# Extracted core netlist

source [file join $root scripts extracted.tcl]

proc case_text {name} {
    global cases
    return [extracted::read_file [file join $cases $name]]
}

proc extracted_case {{ext {}} {spice {}} {islands {}}} {
    foreach {name suffix} {ext ext spice spice islands islands} {
        if {[set $name] eq ""} {
            set $name [case_text extracted_core.$suffix]
        }
    }
    return [extracted::netlist $ext $spice $islands]
}

proc mos_lines {text} {
    return [regexp -all -inline -line {^XM[0-9]+ .*$} $text]
}

case "extracted: each finger gets its distances to the island's ends" {
    expect_equal [mos_lines [extracted_case]] [list \
        "XM1 vss in_sig out_sig vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=0 as=1.45 pd=0 ps=10.29 sa=0.29 sb=1.18" \
        "XM2 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29 sa=1.18 sb=0.29" \
        "XM3 vdd a_10_20 out_ref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=1.45 pd=20.58 ps=10.29 sa=0.88 sb=0.7"]
}

case "extracted: keeps Magic's other devices and capacitors, with legal names" {
    set text [extracted_case]
    expect_equal [lindex [split $text \n] 2] ".subckt tia_core in_sig out_sig in_ref out_ref pbias vdd vss"
    expect_equal [regexp -all -inline -line {^[XC][0-9]+ .*$} $text] [list \
        "X2 pbias in_ref vss sky130_fd_pr__res_high_po_0p35 l=10" \
        "C0 in_ref out_ref 1.5f" \
        "C1 a_10_20 vss 0.25f"]
}

case "extracted: a MOS outside every island fails" {
    set islands [string map {"0.710 0.500" "0.710 0.600"} [case_text extracted_core.islands]]
    expect_error {extracted_case {} {} $islands} "*lies in 0 islands*"
}

case "extracted: a finger narrower than its island fails" {
    set islands [string map {"2.780 10.500" "2.780 12.500"} [case_text extracted_core.islands]]
    expect_error {extracted_case {} {} $islands} "*10.000 um wide*12.000 um high*"
}

case "extracted: a MOS that Magic's netlist does not hold fails" {
    set spice [string map {"X0 vss in_sig out_sig" "X0 vss in_ref out_sig"} [case_text extracted_core.spice]]
    expect_error {extracted_case {} $spice} "*differ from Magic's netlist*"
}

case "extracted: a .ext without its scale fails" {
    set ext [regsub -line {^scale .*$} [case_text extracted_core.ext] ""]
    expect_error {extracted_case $ext} "*no scale line*"
}

case "extracted: a garbled MOS line fails" {
    set ext [string map {"\"vss\" 0 0" "\"vss\" 0"} [case_text extracted_core.ext]]
    expect_error {extracted_case $ext} "*cannot read the MOS*"
}

case "extracted: a missing port fails" {
    set spice [string map {"X2 pbias" "X2 pbias_x"} [case_text extracted_core.spice]]
    expect_error {extracted_case {} $spice} "*port pbias is on no device*"
}

case "extracted: a missing file fails" {
    expect_error {extracted::main [file join $cases empty]} "*cannot read*"
}

case "extracted: drawn ends that match the schematic core pass, in either order" {
    set drawn "XM1 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 sa=1.18 sb=3.85\nXM2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 sa=0.29 sb=4.74\n"
    set schematic "XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 sa=3.85 sb=1.18\n"
    extracted::check_ends $drawn $schematic
}

case "extracted: drawn ends unlike the schematic core's fail" {
    set drawn "XM1 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 sa=1.18 sb=3.85\n"
    set schematic "XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 sa=2.07 sb=2.96\n"
    expect_error {extracted::check_ends $drawn $schematic} "*in_sig fingers see diffusion ends 1.18 3.85, the schematic core 2.07 2.96"
}

case "extracted: a schematic core without sa and sb fails" {
    set drawn "XM1 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 sa=1.18 sb=3.85\n"
    expect_error {extracted::check_ends $drawn "XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 sa=1.18\n"} "*no sb*"
    expect_error {extracted::check_ends $drawn "XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6\n"} "*no sa*"
}
