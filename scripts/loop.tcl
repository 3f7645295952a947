# Loop bench: Tian's double injection at the signal inverter's output
source [file join [file dirname [info script]] loopnet.tcl]
source [file join [file dirname [info script]] deck.tcl]

proc loop_main {} {
    global env
    deck::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set root [pwd]
    set netlist [deck::read $env(SIGNOFF_NETLIST)]
    set schematic [deck::read [file join $root cells tia_core.spice]]
    set top [deck::read [file join $root cells vantia.spice]]

    # Split the signal inverter's drains from its output
    set expected [loopnet::widths [lindex [loopnet::subckt $schematic tia_core] 1] out_sig]
    lassign [loopnet::subckt $netlist tia_core] ports body
    set broken [loopnet::break_drains $body out_sig drv_sig {in_sig gp_sig} $expected]
    puts [format "loop: moved %g um of nfet and %g um of pfet from out_sig to drv_sig" \
        [dict get $expected nfet] [dict get $expected pfet]]
    set cells ""
    foreach {kind voltage current} {v 1 0 i 0 1} {
        set injected $broken
        lappend injected "Vinj out_sig drv_sig dc 0 ac $voltage"
        lappend injected "Iinj 0 drv_sig dc 0 ac $current"
        append cells [loopnet::format tia_core_$kind $ports $injected]
    }

    # Make one front end for each injection
    lassign [loopnet::subckt $top vantia] top_ports top_body
    foreach kind {v i} {
        append cells [loopnet::format vantia_$kind $top_ports \
            [loopnet::retarget $top_body Xcore tia_core_$kind]]
    }

    # Write the deck
    set deck [file join $env(SIGNOFF_DIR) loop.sp]
    set channel [open $deck w]
    puts $channel "loop: Tian's double injection, post-amplifier in place"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $cells
    loopnet::front_ends $channel
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "ac dec 50 10k 2g"
    puts $channel "let tv = -v(xv.xcore.drv_sig)/v(xv.sig_out)"
    puts $channel "let ti = -(1+i(v.xi.xcore.vinj))/i(v.xi.xcore.vinj)"
    puts $channel "wrdata loop.txt tv ti"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # Run ngspice in the run folder
    deck::ngspice $env(SIGNOFF_DIR) $deck
    puts [exec tclsh [file join $root scripts margin.tcl]]
}

if {[catch loop_main message]} {
    puts stderr "loop: $message"
    exit 1
}
