# Extracted core netlist

source [file join $root scripts extracted.tcl]

# The cases extracted_core.ext, .spice and .islands are written by hand in
# the formats that Magic and the finger plan write, a few devices each. They
# are not an extraction of the core.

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

case "extracted: reads Magic's capacitances with their units" {
    expect_near [extracted::farads 1.05384f] 1.05384e-15 1e-21
    expect_near [extracted::farads 0.58957p] 0.58957e-12 1e-18
    expect_near [extracted::farads 14110.6a] 14.1106e-15 1e-21
    expect_error {extracted::farads 1.2x} "*cannot read capacitance*"
}

case "extracted: a lone MIM unit gives its plate-to-plate capacitance" {
    set text "X0 unit/c1_n448# unit/m3_n488# sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02\nC0 unit/c1_n448# unit/m3_n488# 1.05384f\nC1 unit/c1_n448# VSUBS 0.27717f \$ **FLOATING\n"
    lassign [extracted::lone_plate $text] w l value
    expect_equal "$w $l" "3.020 3.020"
    expect_near $value 1.05384e-15 1e-21
    expect_error {extracted::lone_plate [string map {C0 "* C0"} $text]} "*no plate-to-plate*"
    expect_error {extracted::lone_plate "C0 a b 1f\n"} "*holds no unit*"
}

case "extracted: each MIM's plates leave its coupling for their own element" {
    set lines [list "X1 in_sig out_sig sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" \
        "X2 in_sig out_sig sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" \
        "X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" \
        "C4 out_sig in_sig 5.5f" "C5 in_sig vss 2f"]
    expect_equal [extracted::split_plates $lines {{3.020 3.020} 1.0e-15}] [list \
        "X1 in_sig out_sig sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" \
        "X2 in_sig out_sig sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" \
        "X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" \
        "C4 out_sig in_sig 3.5f" "C5 in_sig vss 2f" \
        "Cplate_in_sig_out_sig in_sig out_sig 2f"]
}

case "extracted: plates larger than the coupling, or a unit of no known size, fail" {
    set lines [list "X1 in_sig out_sig sky130_fd_pr__cap_mim_m3_1 l=3.02 w=3.02" "C4 in_sig out_sig 0.5f"]
    expect_error {extracted::split_plates $lines {{3.020 3.020} 1.0e-15}} "*less than its MIM plates*"
    expect_error {extracted::split_plates $lines {{24.500 24.500} 53e-15}} "*no lone unit of the 3.020 x 3.020 um MIM X1*"
    expect_error {extracted::split_plates [lrange $lines 0 0] {{3.020 3.020} 1.0e-15}} "*no coupling between in_sig and out_sig*"
}
