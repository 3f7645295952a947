# Trim code search

source [file join [file dirname [info script]] deck.tcl]

namespace eval trim {
    variable bits 5
    variable codes 32
    variable drift_limit 10e-6
    variable progress stdout

    # Polls of the ngspice pipe allowed for one answer, and the pause between empty polls
    variable answer_polls 30000
    variable poll_ms 10

    variable session {}
    variable asked 0
}

proc trim::say {text} {
    variable progress
    if {$progress ne ""} {
        puts $progress "trim: $text"
        flush $progress
    }
}

proc trim::millivolts {volts} {
    return [format %+.4f [expr {$volts * 1e3}]]
}

proc trim::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e30}]
}

# Search

proc trim::probe {measure code} {
    set offset [{*}$measure $code]
    if {![is_number $offset]} {
        error "code $code gave an offset that is not a number: '$offset'"
    }
    say "code $code -> [millivolts $offset] mV"
    return [expr {double($offset)}]
}

proc trim::search {measure} {
    variable bits
    variable codes
    variable drift_limit
    set top [expr {$codes - 1}]

    # take the direction from both ends of the range
    dict set seen 0 [probe $measure 0]
    dict set seen $top [probe $measure $top]
    set span [expr {[dict get $seen $top] - [dict get $seen 0]}]
    if {$span == 0} {
        error "offset is the same at codes 0 and $top, so the trim has no effect"
    }
    set direction [expr {$span > 0 ? 1 : -1}]
    if {[dict get $seen 0] * [dict get $seen $top] > 0} {
        say "offset keeps its sign from code 0 to $top, so the search ends at a range end"
    }

    # approximate from the top bit
    # A bit is kept while the offset at the trial code is still on the side of
    # zero that code 0 is on. With a rising curve that is a negative offset.
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $seen $trial]} {
            dict set seen $trial [probe $measure $trial]
        }
        if {$direction * [dict get $seen $trial] < 0} {
            set code $trial
        }
    }
    set first $code

    # measure both neighbours
    foreach candidate [list [expr {$first - 1}] $first [expr {$first + 1}]] {
        if {$candidate < 0 || $candidate > $top} {
            continue
        }
        if {![dict exists $seen $candidate]} {
            dict set seen $candidate [probe $measure $candidate]
        }
        lappend candidates $candidate
    }

    # pick the smallest offset, lower code on a tie
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {abs([dict get $seen $candidate]) < abs([dict get $seen $best])} {
            set best $candidate
        }
    }

    # measure the first code again
    set again [probe $measure $first]
    set moved [expr {$again - [dict get $seen $first]}]
    if {abs($moved) > $drift_limit} {
        error [format "offset at code %d moved by %.1f uV between two measurements, so the circuit changed during the search" \
            $first [expr {$moved * 1e6}]]
    }

    return [dict create code $best offset [dict get $seen $best] first $first \
        centre_offset [dict get $seen [expr {$codes / 2}]] measured $seen]
}

# Deck

proc trim::write_deck {path header netlist top} {
    variable bits
    set deck [open $path w]
    puts $deck "vantia trim search"
    puts $deck ".include [file normalize $header]"
    puts $deck ".include [file normalize $netlist]"
    puts $deck ".include [file normalize $top]"
    puts $deck ""
    puts $deck "X1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 vantia"
    puts $deck "Vdd vdd 0 {vdd}"
    puts $deck "* 10 uA bench bias current with a finite output resistance"
    puts $deck "Ibias vdd ibias dc 10u"
    puts $deck "Rbias vdd ibias 10Meg"
    puts $deck "* photodiode: current source beside 1 pF, no photocurrent"
    puts $deck "Iph 0 in dc 0"
    puts $deck "Cpd in 0 1p"
    puts $deck "* loads"
    puts $deck "Cloadp outp 0 0.5p"
    puts $deck "Cloadn outn 0 0.5p"
    puts $deck "* trim pins, each driven through 1 kOhm from a source at 0 V or vdd"
    for {set bit 0} {$bit < $bits} {incr bit} {
        puts $deck "Vtrim$bit t$bit 0 dc 0"
        puts $deck "Rtrim$bit t$bit trim$bit 1k"
    }
    puts $deck ""
    puts $deck ".save v(outp) v(outn)"
    puts $deck ".end"
    close $deck
}

# Session

proc trim::log_tail {} {
    variable session
    set log [dict get $session log]
    if {![file exists $log]} {
        return ""
    }
    set handle [open $log r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        return ""
    }
    return "\nngspice stderr:\n[join [lrange $lines end-9 end] \n]"
}

proc trim::open_session {simulator deck dir} {
    variable session
    set log [file join [file normalize $dir] ngspice.log]
    set deck [file normalize $deck]

    # start in the run folder, so ngspice reads the .spiceinit there
    set here [pwd]
    cd $dir
    set failed [catch {open |[list {*}$simulator $deck 2> $log] r+} channel]
    cd $here
    if {$failed} {
        error "cannot start $simulator: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    set session [dict create channel $channel log $log]

    ask [list "set num_threads=1" "set numdgt=12"]
    return $session
}

# Send the lines, then an echo of a fresh sentinel, and collect what comes
# back before the sentinel.
proc trim::ask {lines} {
    variable session
    variable asked
    variable answer_polls
    variable poll_ms
    set channel [dict get $session channel]

    incr asked
    set sentinel "@@vantia_trim_answer_$asked"
    if {[catch {
        foreach line $lines {
            puts $channel $line
        }
        puts $channel "echo $sentinel"
        flush $channel
    } message]} {
        error "ngspice does not take commands: $message[log_tail]"
    }

    set answer {}
    set idle 0
    while {$idle < $answer_polls} {
        if {[gets $channel line] >= 0} {
            if {$line eq $sentinel} {
                return $answer
            }
            lappend answer $line
        } elseif {[eof $channel]} {
            error "ngspice ended before it answered '[lindex $lines end]'[log_tail]"
        } else {
            incr idle
            after $poll_ms
        }
    }
    error "ngspice gave no answer to '[lindex $lines end]' within $answer_polls polls[log_tail]"
}

proc trim::close_session {} {
    variable session
    if {$session eq ""} {
        return
    }
    set channel [dict get $session channel]
    set pids [pid $channel]
    catch {
        puts $channel quit
        flush $channel
    }

    # wait a bounded time for the exit, then end the process
    set ended 0
    for {set poll 0} {$poll < 200} {incr poll} {
        if {[catch {gets $channel line} count] || ($count < 0 && [eof $channel])} {
            set ended 1
            break
        }
        if {$count < 0} {
            after 10
        }
    }
    if {!$ended} {
        foreach process $pids {
            catch {exec kill $process}
        }
    }
    catch {close $channel}
    set session {}
}

# Measurement

# Answer lines of the form "name = value", every other line ignored.
proc trim::parse_answer {lines names} {
    if {[llength $lines] == 0} {
        error "ngspice gave an empty answer"
    }
    set values [dict create]
    foreach line $lines {
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "ngspice answered $name twice"
        }
        if {![is_number $value]} {
            error "ngspice gave an unreadable value for $name: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice gave no value for $name"
        }
    }
    return $values
}

proc trim::pin_levels {code vdd} {
    variable bits
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

proc trim::measure {vdd code} {
    # set the pins and solve
    # Old plots are destroyed first, so a failed op leaves no stale offset to read.
    set commands [list "destroy all"]
    set names {}
    set bit 0
    foreach level [pin_levels $code $vdd] {
        lappend commands "alter vtrim$bit dc = $level"
        lappend names "@vtrim$bit\[dc\]"
        incr bit
    }
    lappend commands "op" "let offset = v(outp) - v(outn)" "print [join $names] offset"
    lappend names offset

    set answer [ask $commands]
    if {[catch {parse_answer $answer $names} values]} {
        error "code $code: $values[log_tail]"
    }

    # check the pins took the code
    set bit 0
    foreach level [pin_levels $code $vdd] {
        set read [dict get $values "@vtrim$bit\[dc\]"]
        if {abs($read - $level) > 1e-6} {
            error "code $code: vtrim$bit reads $read V, not $level V"
        }
        incr bit
    }
    return [dict get $values offset]
}

proc trim::run {dir header netlist top vdd simulator} {
    if {![is_number $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    foreach file [list $header $netlist $top] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }

    set deck [file join $dir trim.spice]
    write_deck $deck $header $netlist $top
    deck::spiceinit $dir

    catch {
        open_session $simulator $deck $dir
        search [list trim::measure $vdd]
    } result options
    close_session
    return -options $options $result
}

proc trim::figures {result} {
    set offset [dict get $result offset]
    return [join [list \
        [format "offset_mv = %.4f" [expr {[dict get $result centre_offset] * 1e3}]] \
        [format "code = %d" [dict get $result code]] \
        [format "residual_mv = %.4f" [expr {abs($offset) * 1e3}]]] \n]
}
