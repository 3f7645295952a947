# Loop bench of the pbias follower
source [file join [file dirname [info script]] loopnet.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval pbiasloop {
    # MOS terminals by position on an instance line
    variable pins {drain 1 gate 2 source 3 bulk 4}
}

# Move one terminal of one instance from net from onto net to
proc pbiasloop::move_pin {body instance pin from to} {
    variable pins
    if {![dict exists $pins $pin]} {
        error "pbiasloop: no terminal called $pin"
    }
    set index [dict get $pins $pin]

    # refuse a break net that is already wired
    foreach line $body {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string equal -nocase $word $to]} {
                error "pbiasloop: net $to is already in use"
            }
        }
    }

    set result {}
    set count 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            incr count
            if {[loopnet::kind $words] eq ""} {
                error "pbiasloop: $instance is not a kit MOS"
            }
            set net [lindex $words $index]
            if {![string equal -nocase $net $from]} {
                error "pbiasloop: the $pin of $instance is on net $net, not $from"
            }
            lset words $index $to
            set line [join $words " "]
        }
        lappend result $line
    }
    if {$count != 1} {
        error "pbiasloop: instance $instance found $count times"
    }
    return $result
}

# One copy of a broken cell for each injection, named CELL_v and CELL_i
# The voltage source sits between the load (from) and the driver (to), and
# the current goes into the driver's side, as the TIA's loop bench does.
proc pbiasloop::injected {cell ports broken from to} {
    set text ""
    foreach {kind voltage current} {v 1 0 i 0 1} {
        set body $broken
        lappend body "Vinj $from $to dc 0 ac $voltage"
        lappend body "Iinj 0 $to dc 0 ac $current"
        append text [loopnet::format ${cell}_$kind $ports $body]
    }
    return $text
}

# Control lines that write loop.txt for margin.tcl, from the load and
# driver nodes of the voltage copy and the injecting source of the current copy
proc pbiasloop::measures {load driver source} {
    return [join [list \
        "let tv = -v($driver)/v($load)" \
        "let ti = -(1+i($source))/i($source)" \
        "wrdata loop.txt tv ti"] \n]
}

proc pbiasloop::main {} {
    global env
    deck::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set root [pwd]
    set netlist [deck::read $env(SIGNOFF_NETLIST)]
    set top [deck::read [file join $root cells vantia.spice]]

    # Split the follower's source from pbias
    lassign [loopnet::subckt $netlist bias] ports body
    set broken [pbiasloop::move_pin $body XMPF source pbias drv_pbias]
    puts "pbias_loop: moved the source of XMPF from pbias to drv_pbias"
    set cells [pbiasloop::injected bias $ports $broken pbias drv_pbias]

    # Make one front end for each injection
    lassign [loopnet::subckt $top vantia] top_ports top_body
    foreach kind {v i} {
        append cells [loopnet::format vantia_$kind $top_ports \
            [loopnet::retarget $top_body Xbias bias_$kind]]
    }

    # Write the deck, code 16 and dark as in the TIA's loop bench
    set deck [file join $env(SIGNOFF_DIR) pbias_loop.sp]
    set channel [open $deck w]
    puts $channel "pbias_loop: Tian's double injection at the pbias follower's source"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $cells
    loopnet::front_ends $channel
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "ac dec 50 1k 2g"
    puts $channel [pbiasloop::measures xv.pbias xv.xbias.drv_pbias v.xi.xbias.vinj]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # Run ngspice in the run folder
    deck::ngspice $env(SIGNOFF_DIR) $deck
    puts [exec tclsh [file join $root scripts margin.tcl]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch pbiasloop::main message]} {
        puts stderr "pbias_loop: $message"
        exit 1
    }
}
