# Loop-break netlists
namespace eval loopnet {}

# Join continuation lines and drop comments
proc loopnet::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $joined]} {
                error "loopnet: continuation line with nothing to continue"
            }
            lset joined end "[lindex $joined end] [string trim $rest]"
        } else {
            lappend joined [string trim $line]
        }
    }
    return $joined
}

# Return {ports body} of one subcircuit
proc loopnet::subckt {text name} {
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line [loopnet::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "loopnet: no subcircuit $name"
    }
    if {$inside} {
        error "loopnet: subcircuit $name has no .ends"
    }
    return [list $ports $body]
}

# Split an instance into name, nets, cell and parameters
proc loopnet::fields {words} {
    set cell [expr {[llength $words] - 1}]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set cell [expr {$index - 1}]
            break
        }
    }
    return [list [lindex $words 0] [lrange $words 1 [expr {$cell - 1}]] \
        [lindex $words $cell] [lrange $words [expr {$cell + 1}] end]]
}

# Return nfet or pfet for a kit MOS, else nothing
proc loopnet::kind {words} {
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    lassign [loopnet::fields $words] name nets cell
    if {![regexp -nocase {^sky130_fd_pr__([np]fet)_} $cell -> kind]} {
        return ""
    }
    if {[llength $nets] != 4} {
        error "loopnet: $name has [llength $nets] nets, expected drain, gate, source and bulk"
    }
    return [string tolower $kind]
}

# Return the width of one MOS in um, times its multiplier
proc loopnet::width {words} {
    lassign [loopnet::fields $words] name nets cell parameters
    set values [dict create m 1]
    foreach parameter $parameters {
        lassign [split $parameter =] key value
        dict set values [string tolower $key] $value
    }
    if {[dict exists $values mult]} {
        dict set values m [dict get $values mult]
    }
    if {![dict exists $values w]} {
        error "loopnet: $name has no width"
    }

    # Take only a bare number
    # The kit sets scale=1u, so ngspice reads w=10 as 10 um and w=10u as
    # 10 pm. A suffix would make this count differ from what is simulated.
    set number {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set width [dict get $values w]
    if {![regexp "^$number\$" $width]} {
        error "loopnet: cannot read the width of $name ($width)"
    }
    set multiplier [dict get $values m]
    if {![regexp "^$number\$" $multiplier]} {
        error "loopnet: cannot read the multiplier of $name ($multiplier)"
    }
    return [expr {double($width) * $multiplier}]
}

# Add up the nfet and pfet widths with a source or drain on net
proc loopnet::widths {body net} {
    set totals [dict create nfet 0.0 pfet 0.0]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set kind [loopnet::kind $words]
        if {$kind eq ""} continue
        lassign [lindex [loopnet::fields $words] 1] drain gate source
        if {[string equal -nocase $drain $net] || [string equal -nocase $source $net]} {
            dict set totals $kind [expr {[dict get $totals $kind] + [loopnet::width $words]}]
        }
    }
    return $totals
}

# Move the MOS gated by gates off net from onto net to
proc loopnet::break_drains {body from to gates expected} {
    foreach kind {nfet pfet} {
        if {[dict get $expected $kind] <= 0} {
            error "loopnet: the schematic has no $kind drain on net $from"
        }
    }

    # Refuse a break net that is already wired
    foreach line $body {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string equal -nocase $word $to]} {
                error "loopnet: net $to is already in use"
            }
        }
    }

    # Move whichever of source and drain sits on the output
    set result {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[loopnet::kind $words] ne ""
                && [lsearch -nocase -exact $gates [lindex $words 2]] >= 0} {
            foreach index {1 3} {
                if {[string equal -nocase [lindex $words $index] $from]} {
                    lset words $index $to
                    set line [join $words " "]
                }
            }
        }
        lappend result $line
    }

    # Check that no finger was left behind
    set left {}
    foreach line $result {
        set words [regexp -all -inline {\S+} $line]
        if {[loopnet::kind $words] eq ""} continue
        if {[lsearch -nocase -exact [lrange $words 1 4] $from] >= 0} {
            lappend left [lindex $words 0]
        }
    }
    if {[llength $left]} {
        error "loopnet: [join $left {, }] still on net $from after the break"
    }

    # Check the moved widths against the schematic
    set moved [loopnet::widths $result $to]
    foreach kind {nfet pfet} {
        set want [dict get $expected $kind]
        set got [dict get $moved $kind]
        if {$got == 0} {
            error "loopnet: no $kind drain on net $from"
        }
        if {abs($got - $want) > 1e-6 * $want} {
            error [::format "loopnet: moved %g um of %s off net %s, the schematic has %g um" \
                $got $kind $from $want]
        }
    }
    return $result
}

# Point one instance at another cell
proc loopnet::retarget {body instance cell} {
    set result {}
    set count 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            set nets [llength [lindex [loopnet::fields $words] 1]]
            lset words [expr {$nets + 1}] $cell
            set line [join $words " "]
            incr count
        }
        lappend result $line
    }
    if {$count != 1} {
        error "loopnet: instance $instance found $count times"
    }
    return $result
}

# Write a subcircuit back as text
proc loopnet::format {name ports body} {
    return ".subckt $name [join $ports " "]\n[join $body \n]\n.ends $name\n"
}

# Write the supply and, for each injection, a front end with its bench's sources
# at code 16 and dark
proc loopnet::front_ends {channel} {
    puts $channel "Vdd vdd 0 {vdd}"
    foreach kind {v i} {
        puts $channel "Ibias$kind vdd ibias$kind dc 10u"
        puts $channel "Rbias$kind vdd ibias$kind 10Meg"
        puts $channel "Cpd$kind in$kind 0 1p"
        puts $channel "Iph$kind 0 in$kind dc 0"
        puts $channel "X$kind in$kind outp$kind outn$kind ibias$kind\
            trim0$kind trim1$kind trim2$kind trim3$kind trim4$kind vdd 0 vantia_$kind"
        puts $channel "Cloadp$kind outp$kind 0 0.5p"
        puts $channel "Cloadn$kind outn$kind 0 0.5p"
        foreach bit {0 1 2 3} {
            puts $channel "Rtrim$bit$kind trim$bit$kind 0 1k"
        }
        puts $channel "Rtrim4$kind trim4$kind vdd 1k"
    }
}
