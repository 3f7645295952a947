# Electrical characteristics table

package require csv

namespace eval characteristics {
    variable progress stdout
    variable netlists {schematic layout model}
}

proc characteristics::say {text} {
    variable progress
    if {$progress ne ""} {
        puts $progress "characteristics: $text"
        flush $progress
    }
}

proc characteristics::read_lines {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

proc characteristics::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e30}]
}

# Configuration

# Read one TOML value from the start of text, return it and the rest.
# Only what the configurations use is read: strings, numbers, booleans and
# one-line arrays of those.
proc characteristics::take_value {text} {
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        return [list [subst -nocommands -novariables $body] $rest]
    }
    if {[regexp {^'([^']*)'(.*)$} $text -> body rest]} {
        return [list $body $rest]
    }
    if {[regexp {^(true|false)\M(.*)$} $text -> word rest]} {
        return [list $word $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ {}} $number] $rest]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} {
                error "array without its closing bracket"
            }
            lassign [take_value $rest] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\]"} {
                error "array item not followed by a comma"
            }
        }
        return [list $items [string range $rest 1 end]]
    }
    error "value not read: '$text'"
}

# Tables of a configuration and the files that it includes, in file order.
# Each table is a dict of section, keys and own (1 in the top file).
proc characteristics::read_toml {path own} {
    set tables {}
    set table [dict create section {} keys {} own $own]
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]\s*(#.*)?$} $line -> name]
            || [regexp {^\[\s*([\w.]+)\s*\]\s*(#.*)?$} $line -> name]} {
            lappend tables $table
            set table [dict create section $name keys {} own $own]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path line $number: not read: '$line'"
        }
        if {[catch {take_value $text} result]} {
            error "$path line $number: $result"
        }
        lassign $result value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            error "$path line $number: text after the value: '[string trim $rest]'"
        }
        dict set table keys $key $value

        # read an include in place
        if {[dict get $table section] eq "" && $key eq "include"} {
            lappend tables $table
            lappend tables {*}[read_toml $value 0]
            set table [dict create section {} keys {} own $own]
        }
    }
    lappend tables $table
    return $tables
}

proc characteristics::read_config {path} {
    say "reading $path"
    set config [dict create path $path name [file rootname [file tail $path]] \
        corners {} typical {} drawn {} rows {}]
    foreach table [read_toml $path 1] {
        set keys [dict get $table keys]
        switch -- [dict get $table section] {
            "" {
                if {[dict exists $keys name] && [dict get $table own]} {
                    dict set config name [dict get $keys name]
                }
            }
            corner {
                dict lappend config corners [dict get $keys name]
                if {[dict exists $keys process] && [dict get $keys process] eq "tt"} {
                    dict lappend config typical [dict get $keys name]
                }
            }
            library {
                if {[dict exists $keys layout] && [dict exists $keys cells]} {
                    dict lappend config drawn {*}[dict get $keys cells]
                }
            }
            cell {
                if {[dict exists $keys layout]} {
                    dict lappend config drawn [dict get $keys name]
                }
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $keys $key]} {
                        error "$path: a spec row has no $key"
                    }
                }
                dict set keys own [dict get $table own]
                dict lappend config rows $keys
            }
        }
    }
    if {[llength [dict get $config corners]] == 0} {
        error "$path names no corner"
    }
    if {[llength [dict get $config rows]] == 0} {
        error "$path holds no spec row"
    }
    return $config
}

# Pending list

proc characteristics::read_pending {path} {
    set pending {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: a key without a reason: '$line'"
        }
        lappend pending $key [string trim $reason]
    }
    return $pending
}

proc characteristics::pending_reason {pending config row} {
    foreach {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] < 2 || [llength $parts] > 3} {
            continue
        }
        lassign $parts name check item
        if {![string match $name $config] || ![string match $check spec]} {
            continue
        }
        if {[llength $parts] == 2 || [string match $item $row]} {
            return $reason
        }
    }
    return ""
}

# Values

# Entries of values.csv by row: corner, sample (0 for none), statistic, value, unit, netlist
proc characteristics::read_values {path config} {
    variable netlists
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path line 1: not the header row,where,value,unit,netlist"
    }
    set names {}
    foreach row [dict get $config rows] {
        lappend names [dict get $row name]
    }
    set corners [dict get $config corners]

    set values [dict create]
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$where: not five fields: '$line'"
        }
        lassign $fields name place value unit netlist
        if {$name ni $names} {
            error "$where: row '$name' is not in [dict get $config path]"
        }
        if {![is_number $value]} {
            error "$where: value '$value' is not a number"
        }
        if {$netlist ni $netlists} {
            error "$where: netlist '$netlist' is none of [join $netlists {, }]"
        }

        # where: a corner, a corner and sample, or a statistic over samples
        if {![regexp {^(\w+)(?: sample ([0-9]+)|, (\S+) of ([0-9]+) samples)?$} $place -> corner sample statistic count]} {
            error "$where: place '$place' not read"
        }
        if {$sample eq ""} {
            set sample 0
        }
        if {$corner ni $corners} {
            error "$where: corner '$corner' is not in [dict get $config path]"
        }
        if {[dict exists $seen $name $place]} {
            error "$where: $name at $place a second time"
        }
        dict set seen $name $place 1
        dict lappend values $name [dict create corner $corner sample $sample \
            statistic $statistic count $count value $value unit $unit netlist $netlist]
    }
    say "[expr {$number - 1}] values from $path"
    return $values
}

# Summary

proc characteristics::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[dict exists $row min] && [dict exists $row max]} {
        set parts [list "[dict get $row min] to [dict get $row max]"]
    }
    return [join $parts ", "]
}

proc characteristics::corner_list {corners} {
    if {[llength $corners] == 1} {
        return [lindex $corners 0]
    }
    return "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
}

# One line of the table for a row, from its entries in values.csv
proc characteristics::summarize {config row entries pending} {
    set name [dict get $row name]
    set all [dict get $config corners]
    set corners $all
    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
    } elseif {[dict exists $row samples]} {
        set corners [dict get $config typical]
    }
    set samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
    set reason [pending_reason $pending [dict get $config name] $name]
    set bench [lindex [split [dict get $row figure] .] 0]

    set line [dict create name $name about "" unit "" limit [limit_text $row] \
        min "" typical "" max "" netlist "" run "[dict get $config name] run" notes {}]
    foreach key {about unit} {
        if {[dict exists $row $key]} {
            dict set line $key [dict get $row $key]
        }
    }

    # figure of each corner
    set figures [dict create]
    if {[llength $entries] > 0} {
        set places {}
        foreach entry $entries {
            if {[dict get $line unit] ne "" && [dict get $entry unit] ne [dict get $line unit]} {
                error "row $name: unit [dict get $entry unit], not [dict get $line unit]"
            }
            dict lappend places [dict get $entry corner] $entry
        }
        foreach corner [dict keys $places] {
            if {$corner ni $corners} {
                error "row $name: a value at $corner, where the row is not held"
            }
        }
        foreach corner $corners {
            if {![dict exists $places $corner]} {
                error "row $name: no value at $corner"
            }
            set here [dict get $places $corner]
            if {$samples == 0 || $statistic ne ""} {
                if {[llength $here] != 1} {
                    error "row $name: [llength $here] values at $corner, not one"
                }
                set entry [lindex $here 0]
                if {[dict get $entry statistic] ne $statistic || [dict get $entry sample] != 0} {
                    error "row $name: the value at $corner is not the row's own figure"
                }
                if {$statistic ne "" && [dict get $entry count] != $samples} {
                    error "row $name: $statistic of [dict get $entry count] samples at $corner, not $samples"
                }
                dict set figures $corner [dict get $entry value]
                continue
            }

            # worst sample, on the side of the row's one limit
            set drawn {}
            foreach entry $here {
                lappend drawn [dict get $entry sample]
            }
            for {set sample 1} {$sample <= $samples} {incr sample} {
                if {$sample ni $drawn} {
                    error "row $name: no value at $corner sample $sample"
                }
            }
            if {[llength $here] != $samples} {
                error "row $name: [llength $here] values at $corner, not $samples"
            }
            if {[dict exists $row min] == [dict exists $row max]} {
                error "row $name: samples are judged one by one, and the row needs exactly one limit to give a worst"
            }
            set worst [dict get [lindex $here 0] value]
            foreach entry $here {
                set value [dict get $entry value]
                if {[dict exists $row max] ? $value > $worst : $value < $worst} {
                    set worst $value
                }
            }
            dict set figures $corner $worst
        }
    } elseif {$reason eq ""} {
        error "row $name has no value"
    }

    # min, typical and max over the corners
    set values [dict values $figures]
    if {[llength $values] > 0} {
        dict set line min [tcl::mathfunc::min {*}$values]
        dict set line max [tcl::mathfunc::max {*}$values]
    }
    foreach corner [dict get $config typical] {
        if {[dict exists $figures $corner]} {
            dict set line typical [dict get $figures $corner]
        }
    }
    if {[llength $values] == 1 && [dict get $line typical] ne ""} {
        dict set line min ""
        dict set line max ""
    }

    # which netlist
    set netlist schematic
    set cells [expr {[dict exists $row cell] ? [dict get $row cell] : {}}]
    if {$bench eq "model"} {
        set netlist model
    } elseif {[lsearch -exact [lmap entry $entries {dict get $entry netlist}] layout] >= 0} {
        set netlist extracted
    } elseif {[llength $cells] == 0 && [llength [dict get $config drawn]] > 0} {
        set netlist extracted
    } else {
        foreach cell $cells {
            if {$cell in [dict get $config drawn]} {
                set netlist extracted
            }
        }
    }
    dict set line netlist $netlist

    # notes
    set notes {}
    if {$corners ne $all} {
        lappend notes "[corner_list $corners] only."
    }
    if {$statistic ne ""} {
        lappend notes "[string totitle $statistic] over $samples mismatch samples, the figure that signoff judges."
    } elseif {$samples > 0} {
        lappend notes "Worst of $samples mismatch samples at each corner, the figure that signoff judges."
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        lappend notes "Stretch goal."
    }
    if {[dict get $row own]} {
        lappend notes "Row of the project's own."
    }
    if {$reason ne ""} {
        lappend notes "Open: $reason."
    }
    dict set line notes $notes
    return $line
}

# Output

proc characteristics::number {value} {
    if {$value eq ""} {
        return ""
    }
    set value [expr {double($value)}]
    if {$value == 0} {
        return 0
    }
    set places [expr {3 - int(floor(log10(abs($value))))}]
    if {$places < 0} {
        set places 0
    }
    if {$places > 6} {
        return [format %.3e $value]
    }
    return [format %.${places}f $value]
}

proc characteristics::escape {text} {
    return [regsub -all {[\\|*`_]} $text {\\&}]
}

proc characteristics::write_table {path configs lines} {
    set temporary $path.part
    set handle [open $temporary w]
    puts $handle ".. Generated by scripts/characteristics.tcl (make datasheet) from the signoff\n   tables in build/signoff; do not edit by hand."
    puts $handle ""
    puts $handle "Min and max are taken over the corners at which each row is held, and typ"
    puts $handle "is its figure at tt. A row held at one corner gives typ alone. The Run"
    puts $handle "column names the sign-off run that made each figure:"
    puts $handle ""
    foreach config $configs {
        puts $handle "- [dict get $config name] run: ``signoff run [dict get $config path]``"
    }
    puts $handle ""
    puts $handle ".. list-table::"
    puts $handle "   :header-rows: 1"
    puts $handle "   :widths: 12 22 6 6 6 6 8 8 7 19"
    puts $handle ""
    puts $handle "   * - Row"
    foreach heading {Parameter Min Typ Max Unit Limit Netlist Run Notes} {
        puts $handle "     - $heading"
    }
    foreach line $lines {
        set cells [list [escape [dict get $line about]]]
        foreach key {min typical max} {
            lappend cells [number [dict get $line $key]]
        }
        foreach key {unit limit netlist run} {
            lappend cells [escape [dict get $line $key]]
        }
        lappend cells [escape [join [dict get $line notes] { }]]
        puts $handle "   * - ``[dict get $line name]``"
        foreach cell $cells {
            puts $handle [string trimright "     - $cell"]
        }
    }
    close $handle
    file rename -force $temporary $path
}

proc characteristics::run {output pending_path pairs} {
    set pending [read_pending $pending_path]
    set configs {}
    set lines {}
    foreach {config_path values_path} $pairs {
        set config [read_config $config_path]
        set values [read_values $values_path $config]
        set count 0
        foreach row [dict get $config rows] {
            set name [dict get $row name]
            set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            lappend lines [summarize $config $row $entries $pending]
            incr count
        }
        say "[dict get $config name]: $count [expr {$count == 1 ? "row" : "rows"}]"
        lappend configs $config
    }
    write_table $output $configs $lines
    say "wrote $output, [llength $lines] rows"
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh scripts/characteristics.tcl OUTPUT PENDING CONFIG VALUES ?CONFIG VALUES ...?"
        exit 2
    }
    if {[catch {characteristics::run [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "characteristics: $message"
        exit 1
    }
}
