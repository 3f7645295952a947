# Noise bench: the front end with the core as netlisted and as schematic

set here [file dirname [info script]]
source [file join $here loopnet.tcl]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

# The specification reads the highest noise from 1 to 20 MHz. A linear
# sweep of 0.1 MHz steps lands on 20 MHz exactly, which a decade sweep does not.
set fmin 1e6
set fmax 20e6
set points 191

proc noise_deck {path header netlist cells top fmin fmax points} {
    global env
    set text "noise: front end, input-referred noise current at the differential output\n"
    append text ".include $header\n.include $netlist\n$cells\n"
    append text "Vdd vdd 0 {vdd}\n"
    append text "Ibias vdd ibias dc 10u\nRbias vdd ibias 10Meg\n"
    append text "Iph 0 in dc 0 ac 1\nCpd in 0 1p\n"
    append text "X1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 $top\n"
    append text "Cloadp outp 0 0.5p\nCloadn outn 0 0.5p\n"

    # code 16
    foreach bit {0 1 2 3} {
        append text "Rtrim$bit trim$bit 0 1k\n"
    }
    append text "Rtrim4 trim4 vdd 1k\n"

    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "noise v(outp,outn) Iph lin $points $fmin $fmax\n"
    append text "setplot noise1\n"
    append text "wrdata [file rootname $path].txt inoise_spectrum\n"
    append text ".endc\n.end\n"
    deck::write $path $text
}

proc noise_main {} {
    global env fmin fmax points
    deck::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set dir $env(SIGNOFF_DIR)
    set netlist [deck::read $env(SIGNOFF_NETLIST)]

    # Copy the schematic core and a front end around it under new names
    lassign [loopnet::subckt [deck::read cells/vantia.spice] vantia] top_ports top_body
    set top [loopnet::format vantia $top_ports $top_body]
    lassign [loopnet::subckt [deck::read cells/tia_core.spice] tia_core] ports body
    set copy [loopnet::format tia_core_schematic $ports $body]
    append copy [loopnet::format vantia_schematic $top_ports \
        [loopnet::retarget $top_body Xcore tia_core_schematic]]

    # Say which core the netlist holds: an extracted one carries capacitors
    lassign [loopnet::subckt $netlist tia_core] ports body
    set source schematic
    foreach line $body {
        if {[string match -nocase c* $line]} {
            set source extracted
            break
        }
    }

    set figures {}
    foreach {name cells top} [list netlist $top vantia schematic $copy vantia_schematic] {
        set deck [file join $dir noise_$name.sp]
        noise_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cells $top $fmin $fmax $points
        deck::ngspice $dir $deck
        set rows [measure::read_table [file join $dir noise_$name.txt] {frequency inoise_spectrum} $points]
        lassign [measure::noise_peak $rows $fmin $fmax] frequency density
        puts [format "noise: core %s, highest %.4f pA/rtHz at %.2f MHz, sweep to %.2f MHz" \
            [expr {$name eq "netlist" ? $source : "schematic"}] [expr {$density * 1e12}] \
            [expr {$frequency * 1e-6}] [expr {[lindex $rows end 0] * 1e-6}]]
        dict set figures $name $density
    }
    puts "noise: noise_pa is taken with the core $source"
    puts [format "noise_pa = %.4f" [expr {[dict get $figures netlist] * 1e12}]]
    puts [format "noise_schematic_pa = %.4f" [expr {[dict get $figures schematic] * 1e12}]]
}

if {[catch noise_main message]} {
    puts stderr "noise: $message"
    exit 1
}
