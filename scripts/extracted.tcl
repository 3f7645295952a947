# Extracted core with length of diffusion

namespace eval extracted {
    variable ports {in_sig out_sig in_ref out_ref pbias vdd vss}
    variable diffusions {sky130_fd_pr__nfet_01v8 ndiffusion sky130_fd_pr__pfet_01v8 pdiffusion}
}

proc extracted::read_file {path} {
    if {![file readable $path]} {
        error "extracted: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Make Magic's generated node names legal for ngspice
proc extracted::net {name} {
    return [string map {# ""} $name]
}

# Return um per .ext unit from the scale line
proc extracted::scale {ext_text} {
    foreach line [split $ext_text \n] {
        if {[regexp {^scale\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*$} $line -> lambda]} {
            return [expr {$lambda * 1e-8}]
        }
    }
    error "extracted: the .ext file has no scale line"
}

# Return the islands as a list of {instance layer x1 y1 x2 y2}
proc extracted::islands {text} {
    set islands {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6 || ![string is double -strict [lindex $line 2]]} {
            error "extracted: cannot read island '$line'"
        }
        lassign $line instance layer x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "extracted: island $instance is empty"
        }
        lappend islands $line
    }
    if {![llength $islands]} {
        error "extracted: no diffusion island listed"
    }
    return $islands
}

# Read one terminal's area and perimeter attribute, in .ext units
proc extracted::area_perimeter {attribute} {
    if {[regexp {^([0-9]+),([0-9]+)$} $attribute -> area perimeter]} {
        return [list $area $perimeter]
    }
    if {$attribute eq "0"} {
        return {0 0}
    }
    error "extracted: cannot read terminal attribute '$attribute'"
}

# Return each MOS of the .ext as a dict: model, gate corner, w, l, nets, areas
proc extracted::mos_devices {ext_text} {
    variable diffusions
    set unit [scale $ext_text]
    set devices {}
    foreach line [split $ext_text \n] {
        if {![string match "device *" $line]} continue
        if {[catch {llength $line}]} {
            error "extracted: cannot read '$line'"
        }
        set model [lindex $line 2]
        if {![dict exists $diffusions $model]} continue
        if {[lindex $line 1] ne "msubckt"} {
            error "extracted: $model is not written as a subcircuit: $line"
        }
        lassign [lrange $line 3 4] x y
        set rest [lrange $line 7 end]
        set values {}
        while {[llength $rest] && [regexp {^(\w+)=(.*)$} [lindex $rest 0] -> key value]} {
            dict set values $key $value
            set rest [lrange $rest 1 end]
        }
        if {![dict exists $values w] || ![dict exists $values l] || [llength $rest] != 10} {
            error "extracted: cannot read the MOS at $x $y: $line"
        }
        lassign $rest bulk gate gate_length gate_attribute source source_length source_attribute \
            drain drain_length drain_attribute
        lassign [area_perimeter $source_attribute] as ps
        lassign [area_perimeter $drain_attribute] ad pd
        lappend devices [dict create model $model \
            x [expr {$x * $unit}] y [expr {$y * $unit}] \
            w [expr {[dict get $values w] * $unit}] l [expr {[dict get $values l] * $unit}] \
            drain [net $drain] gate [net $gate] source [net $source] bulk [net $bulk] \
            ad [expr {$ad * $unit * $unit}] pd [expr {$pd * $unit}] \
            as [expr {$as * $unit * $unit}] ps [expr {$ps * $unit}]]
    }
    if {![llength $devices]} {
        error "extracted: the .ext file holds no MOS"
    }
    return $devices
}

# Add sa and sb to one MOS from the island that holds its gate
# The fingers run across the whole island, so the gate's bottom edge lies on
# the island's and its width is the island's height.
proc extracted::diffusion_ends {device islands} {
    variable diffusions
    set tolerance 0.003
    set layer [dict get $diffusions [dict get $device model]]
    set x [dict get $device x]
    set y [dict get $device y]
    set found {}
    foreach island $islands {
        lassign $island instance kind x1 y1 x2 y2
        if {$kind eq $layer && $x > $x1 - $tolerance && $x < $x2 + $tolerance
                && abs($y - $y1) < $tolerance} {
            lappend found $island
        }
    }
    if {[llength $found] != 1} {
        error [format "extracted: %s at %.3f %.3f lies in %d islands" \
            [dict get $device model] $x $y [llength $found]]
    }
    lassign [lindex $found 0] instance kind x1 y1 x2 y2
    if {abs([dict get $device w] - ($y2 - $y1)) > $tolerance} {
        error [format "extracted: the MOS at %.3f %.3f is %.3f um wide, island %s %.3f um high" \
            $x $y [dict get $device w] $instance [expr {$y2 - $y1}]]
    }
    set sa [expr {$x - $x1}]
    set sb [expr {$x2 - $x - [dict get $device l]}]
    if {$sa <= 0 || $sb <= 0} {
        error [format "extracted: the MOS at %.3f %.3f reaches past island %s" $x $y $instance]
    }
    dict set device island $instance
    dict set device sa $sa
    dict set device sb $sb
    return $device
}

# Write one MOS line, sizes in um as the kit's scale option reads them
proc extracted::mos_line {name device} {
    set line "$name"
    foreach key {drain gate source bulk model} {
        append line " [dict get $device $key]"
    }
    foreach key {w l ad as pd ps sa sb} {
        append line [format " %s=%.4g" $key [dict get $device $key]]
    }
    return $line
}

# Read a capacitance as Magic writes it (1.05f, 0.59p) in farads
proc extracted::farads {value} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 "" 1}
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)$} $value -> number unit]} {
        error "extracted: cannot read capacitance '$value'"
    }
    return [expr {$number * [dict get $scales $unit]}]
}

# Return the plate-to-plate capacitance that Magic adds to a lone MIM unit,
# from its netlist, as {w l farads}
proc extracted::lone_plate {text} {
    set unit {}
    set couplings {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {\s\$.*$} $line ""]]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {[llength $unit]} {
                error "extracted: a lone MIM netlist holds two units"
            }
            set unit [list [lsort [lrange $words 1 2]] [format %.3f [parameter $words w]] [format %.3f [parameter $words l]]]
        } elseif {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4} {
            lappend couplings [list [lsort [lrange $words 1 2]] [farads [lindex $words 3]]]
        }
    }
    if {![llength $unit]} {
        error "extracted: a lone MIM netlist holds no unit"
    }
    lassign $unit nets w l
    foreach coupling $couplings {
        if {[lindex $coupling 0] eq $nets} {
            return [list $w $l [lindex $coupling 1]]
        }
    }
    error "extracted: the lone $w x $l um MIM has no plate-to-plate capacitance"
}

# Split each MIM's own plate-to-plate capacitance out of Magic's coupling
# between its two nets, into an element named Cplate_TOP_BOTTOM that a bench
# can set to zero
proc extracted::split_plates {lines plates} {
    set pairs {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        lassign $words name top bottom
        if {$top eq $bottom} continue
        set key [list [format %.3f [parameter $words w]] [format %.3f [parameter $words l]]]
        if {![dict exists $plates $key]} {
            error "extracted: no lone unit of the [join $key { x }] um MIM $name"
        }
        set pair [list $top $bottom]
        set sum [expr {[dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0}]
        dict set pairs $pair [expr {$sum + [dict get $plates $key]}]
    }

    # Take each pair's plates out of its coupling
    set result {}
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4} {
            dict for {pair value} $pairs {
                if {[lsort $pair] ne [lsort [lrange $words 1 2]]} continue
                if {[dict exists $found $pair]} {
                    error "extracted: Magic's netlist couples [join $pair { and }] twice"
                }
                set left [expr {[farads [lindex $words 3]] - $value}]
                if {$left < 0} {
                    error "extracted: Magic's coupling between [join $pair { and }] is less than its MIM plates"
                }
                lset words 3 [format %.6gf [expr {$left * 1e15}]]
                set line [join $words]
                dict set found $pair 1
            }
        }
        lappend result $line
    }
    dict for {pair value} $pairs {
        if {![dict exists $found $pair]} {
            error "extracted: Magic's netlist has no coupling between [join $pair { and }]"
        }
        lappend result [format "Cplate_%s %s %s %.6gf" [join $pair _] {*}$pair [expr {$value * 1e15}]]
    }
    return $result
}

# Describe a MOS by its connection and size, for comparing two netlists
proc extracted::signature {model drain gate source bulk w l} {
    return [list $model $gate [lsort [list $drain $source]] $bulk \
        [format %.3f $w] [format %.3f $l]]
}

proc extracted::parameter {words key} {
    foreach word $words {
        if {[regexp -nocase "^$key=(.*)\$" $word -> value]} {
            return $value
        }
    }
    error "extracted: no $key in '[join $words]'"
}

# The whole netlist: Magic's, each MOS written again from the .ext with its
# sa and sb, and each MIM's own plates split out of the coupling (plates maps
# {w l} of a unit to its lone plate-to-plate capacitance)
proc extracted::netlist {ext_text spice_text islands_text {plates {}}} {
    variable ports
    variable diffusions
    set islands [islands $islands_text]
    set devices {}
    foreach device [mos_devices $ext_text] {
        lappend devices [diffusion_ends $device $islands]
    }
    set devices [lsort -command [list apply {{a b} {
        foreach key {model island x} {
            set order [expr {[dict get $a $key] < [dict get $b $key] ? -1 : [dict get $a $key] > [dict get $b $key]}]
            if {$order} { return $order }
        }
        return 0
    }}] $devices]

    # Keep Magic's other devices and capacitors, and check its MOS against the .ext
    set kept {}
    set magic_mos {}
    set nets {}
    foreach line [split $spice_text \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "."} {
            error "extracted: unexpected line '$line' in Magic's netlist"
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {net $word}]
        set first [string toupper [string index $line 0]]
        if {$first eq "X" && [dict exists $diffusions [lindex $words 5]]} {
            lassign $words name drain gate source bulk model
            lappend magic_mos [signature $model $drain $gate $source $bulk \
                [parameter $words w] [parameter $words l]]
            continue
        }
        if {$first ni {X C}} {
            error "extracted: unexpected element '$line' in Magic's netlist"
        }
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                dict set nets $word 1
            }
        }
        lappend kept [join $words]
    }
    set ours {}
    foreach device $devices {
        lappend ours [signature [dict get $device model] [dict get $device drain] \
            [dict get $device gate] [dict get $device source] [dict get $device bulk] \
            [dict get $device w] [dict get $device l]]
        foreach key {drain gate source bulk} {
            dict set nets [dict get $device $key] 1
        }
    }
    if {[lsort $ours] ne [lsort $magic_mos]} {
        error "extracted: the MOS read from the .ext differ from Magic's netlist"
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "extracted: port $port is on no device"
        }
    }

    set text "* tia_core, extracted by Magic, with each finger's sa and sb\n"
    append text "* Generated by scripts/extracted.tcl (make layout); do not edit.\n"
    append text ".subckt tia_core [join $ports]\n"
    set index 0
    foreach device $devices {
        append text [mos_line XM[incr index] $device]\n
    }
    append text [join [split_plates $kept $plates] \n]\n
    append text ".ends\n"
    return $text
}

# Return {model gate} -> sorted {smaller larger} distances of every MOS line
# in a netlist that carries sa and sb, leaving out the dummies
proc extracted::ends {text} {
    variable diffusions
    set ends {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![dict exists $diffusions [lindex $words 5]]} continue
        lassign $words name drain gate source bulk model
        if {$gate in {vss vdd}} continue
        set sa [parameter $words sa]
        set sb [parameter $words sb]
        dict lappend ends [list $model $gate] \
            [format "%.2f %.2f" [expr {min($sa, $sb)}] [expr {max($sa, $sb)}]]
    }
    dict for {key values} $ends {
        dict set ends $key [lsort $values]
    }
    return $ends
}

# Check that the drawn fingers see the diffusion ends that the schematic core carries
proc extracted::check_ends {text schematic} {
    set drawn [ends $text]
    set written [ends $schematic]
    if {![dict size $written]} {
        error "extracted: the schematic core carries no sa and sb"
    }
    foreach key [lsort -unique [concat [dict keys $drawn] [dict keys $written]]] {
        set a [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : {}}]
        set b [expr {[dict exists $written $key] ? [dict get $written $key] : {}}]
        if {$a ne $b} {
            error "extracted: the drawn [join $key { gated by }] fingers see diffusion ends [join $a {, }], the schematic core [join $b {, }]"
        }
    }
}

proc extracted::main {folder} {
    set plates {}
    foreach path [lsort [glob -nocomplain -directory $folder mim_*.spice]] {
        lassign [lone_plate [read_file $path]] w l value
        dict set plates [list $w $l] $value
    }
    set text [netlist [read_file [file join $folder tia_core_flat.ext]] \
        [read_file [file join $folder tia_core_flat.spice]] \
        [read_file [file join $folder tia_core.islands]] $plates]
    set root [file dirname [file dirname [file normalize [info script]]]]
    check_ends $text [read_file [file join $root cells tia_core.spice]]
    set output [file join $folder tia_core.spice]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    set count [regexp -all -line {^XM[0-9]+ } $text]
    puts "extracted: wrote $output, $count MOS with sa and sb as the schematic core carries them"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extracted::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
