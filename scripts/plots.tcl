# Datasheet plots

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here prbs.tcl]

namespace eval plots {
    variable root [file dirname $::here]
    variable config signoff/vantia.toml
    variable work build/plots
    variable size {640 400}
    variable progress stdout
    variable revision ""
}

proc plots::say {text} {
    variable progress
    if {$progress ne ""} {
        puts $progress "plots: $text"
        flush $progress
    }
}

# Runs

proc plots::command {bench corner options} {
    variable config
    return [join [list signoff sim $config $bench --corner $corner {*}$options]]
}

# Run one bench through signoff and return the folder of the wanted run
# (tt, or tt_sample_1 for a mismatch sample).
proc plots::simulate {bench corner options run} {
    variable root
    set line [command $bench $corner $options]
    say "running $line"
    if {[catch {exec {*}$line 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        error "$line failed:\n$output"
    }
    foreach text [split $output \n] {
        say "  $text"
    }
    set folder [file join $root build signoff vantia.sim.$bench spec $bench $run]
    if {![file isdirectory $folder]} {
        error "$line left no run folder $folder"
    }
    return $folder
}

# Short hash of the tree, with -dirty where it holds uncommitted changes
proc plots::revision {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} hash]} {
        error "cannot read the git revision of $root: $hash"
    }
    return $hash
}

# Readers

# Check that a rising sweep reaches from low to high, so a short run fails
# instead of drawing a shorter curve.
proc plots::check_span {rows low high what} {
    measure::check_rising $rows $what
    set slack 1e-9
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $low * (1 + $slack)} {
        error [format "the %s starts at %.6g, above %.6g" $what $first $low]
    }
    if {$last < $high * (1 - $slack)} {
        error [format "the %s ends at %.6g, below %.6g" $what $last $high]
    }
}

# Rows of frequency and |vdiff| from low to high, from a table of frequency
# and the real and imaginary parts of vdiff
proc plots::read_response {path low high} {
    set rows [measure::read_table $path {frequency vdiff vdiff} 2]
    check_span $rows $low $high "sweep in $path"
    set kept {}
    foreach row $rows {
        lassign $row frequency real imaginary
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
            continue
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            error [format "%s: |vdiff| is zero at %.6g Hz" $path $frequency]
        }
        lappend kept [list $frequency $magnitude]
    }
    return $kept
}

# Rows of frequency and input noise density from low to high
proc plots::read_spectrum {path low high} {
    set rows [measure::read_table $path {frequency inoise_spectrum} 2]
    check_span $rows $low $high "sweep in $path"
    set kept {}
    foreach row $rows {
        lassign $row frequency density
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
            continue
        }
        if {$density <= 0} {
            error [format "%s: noise density %.6g at %.6g Hz" $path $density $frequency]
        }
        lappend kept $row
    }
    return $kept
}

# Rows of code and vdiff, every code from 0 to codes - 1 once and in order
proc plots::read_trim {path codes} {
    set rows [measure::read_table $path {code vdiff} $codes]
    if {[llength $rows] != $codes} {
        error "$path holds [llength $rows] codes, not $codes"
    }
    set expected 0
    foreach row $rows {
        lassign $row code value
        if {$code != $expected} {
            error "$path: row [expr {$expected + 1}] holds code [format %g $code], not $expected"
        }
        if {abs($value) > 1.0} {
            error [format "%s: outp - outn is %.6g V at code %d, more than 1 V" $path $value $expected]
        }
        incr expected
    }
    return $rows
}

# Model run: the file that the model bench writes
proc plots::model_table {folder} {
    set path [file join $folder model_ac.txt]
    if {![file exists $path]} {
        error "the model run left no $path"
    }
    return $path
}

# Eye

# Fold a waveform of time and value into traces two unit intervals long,
# one starting at each bit boundary from t0, sampled every step. Each trace
# is a list of rows of time into the window and value.
proc plots::fold_eye {rows t0 ui bits step} {
    measure::check_rising $rows "time"
    if {$bits < 2} {
        error "$bits bits make no two-UI window"
    }
    set end [expr {$t0 + $bits * $ui}]
    if {[lindex $rows end 0] < $end * (1 - 1e-12)} {
        error [format "waveform ends at %.6g s, before the last bit ends at %.6g s" [lindex $rows end 0] $end]
    }
    set samples [expr {int(round(2 * $ui / $step))}]
    if {$samples < 2 || abs($samples * $step - 2 * $ui) > 1e-6 * $ui} {
        error "a step of $step s does not divide two unit intervals of $ui s"
    }

    set traces {}
    for {set k 0} {$k + 2 <= $bits} {incr k} {
        set start [expr {$t0 + $k * $ui}]
        set trace {}
        for {set i 0} {$i <= $samples} {incr i} {
            set offset [expr {$i * $step}]
            set time [expr {min($start + $offset, $end)}]
            lappend trace [list $offset [measure::interpolate $rows 1 $time]]
        }
        lappend traces $trace
    }
    return $traces
}

# Files for gnuplot

proc plots::header {} {
    return "# Generated by scripts/plots.tcl (make plots); do not edit by hand."
}

# Write rows, with a blank line between blocks when blocks is set
proc plots::write_data {path rows {blocks 0}} {
    set handle [open $path w]
    puts $handle [header]
    set groups [expr {$blocks ? $rows : [list $rows]}]
    foreach group $groups {
        foreach row $group {
            puts $handle [join [lmap value $row {format %.9g $value}]]
        }
        if {$blocks} {
            puts $handle ""
        }
    }
    close $handle
    return $path
}

# Title lines: what is drawn, then the runs, the last ending with the tree
proc plots::title {what args} {
    variable revision
    set lines [list $what {*}[lrange $args 0 end-1] "[lindex $args end], tree $revision"]
    return [join $lines "\\n"]
}

# Common lines of every gnuplot script, the PNG terminal and the title
proc plots::preamble {png title} {
    variable size
    lassign $size width height
    return [join [list \
        [header] \
        "set terminal pngcairo size $width,$height font 'sans,10' noenhanced" \
        "set output '$png'" \
        "set title \"$title\" font 'sans,9'" \
        "set grid lw 0.5 lc rgb '#d0d0d0'" \
        "set key box opaque"] \n]
}

# Run a gnuplot script and copy the PNG that it made into doc. Anything that
# gnuplot writes to stderr fails the plot, warnings of empty data included.
proc plots::draw {name body title} {
    variable root
    variable work
    set png [file join $root $work $name.png]
    set script [file join $root $work $name.gp]
    set log [file join $root $work $name.log]
    file delete $png
    set handle [open $script w]
    puts $handle [preamble $png $title]
    puts $handle $body
    close $handle

    if {[catch {exec gnuplot $script 2> $log} message]} {
        error "gnuplot failed on $script: $message"
    }
    set handle [open $log]
    set errors [string trim [read $handle]]
    close $handle
    if {$errors ne ""} {
        error "gnuplot complained on $script:\n$errors"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }

    set target [file join $root doc $name.png]
    file copy -force $png $target
    say "wrote doc/$name.png ([file size $target] bytes)"
    return $target
}

# Plots

proc plots::transimpedance_data {name path} {
    variable work
    set rows [read_response $path 1e4 1e9]
    set data [file join $work transimpedance_$name.dat]
    write_data $data [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] / 1e3}]}]
    say [format "%s: %.2f kOhm at 10 kHz, %d points" $name [expr {[lindex $rows 0 1] / 1e3}] [llength $rows]]
    return $data
}

proc plots::transimpedance {schematic extracted model} {
    set body [join [list \
        "set logscale xy" \
        "set format x '%.0s%c'" \
        "set xrange \[1e4:1e9\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel '|outp - outn| / Iph (kOhm)'" \
        "set key bottom left" \
        "plot '$schematic' using 1:2 with lines lw 2 lc rgb '#1f77b4' title 'schematic core', \\" \
        "     '$extracted' using 1:2 with lines lw 2 lc rgb '#d62728' title 'extracted core', \\" \
        "     '$model' using 1:2 with lines lw 2 dt 2 lc rgb '#2ca02c' title 'Verilog-A model'"] \n]
    draw transimpedance $body [title \
        "Transimpedance of outp - outn at tt, 1 pF photodiode, 0.5 pF loads" \
        "[command ac tt {}], with and without --schematic" \
        [command model tt {}]]
}

proc plots::noise {} {
    variable work
    set bench noise_spectrum
    set folder [simulate $bench tt {} tt]
    set rows [read_spectrum [file join $folder noise_spectrum.txt] 1e4 1e8]
    set data [write_data [file join $work noise.dat] [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] * 1e12}]}]]
    set limit [write_data [file join $work noise_limit.dat] {{1e6 1.5} {20e6 1.5}}]
    say "noise: [llength $rows] points from 10 kHz to 100 MHz"

    set body [join [list \
        "set logscale x" \
        "set format x '%.0s%c'" \
        "set xrange \[1e4:1e8\]" \
        "set yrange \[0:*\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'input noise current (pA/rtHz)'" \
        "set key bottom right" \
        "plot '$data' using 1:2 with lines lw 2 lc rgb '#d62728' title 'input-referred, extracted core', \\" \
        "     '$limit' using 1:2 with lines lw 2 dt 2 lc rgb '#000000' title 'limit, 1 to 20 MHz'"] \n]
    draw noise $body [title \
        "Input-referred noise current at tt, extracted core, other blocks schematic" \
        [command $bench tt {}]]
}

# Fold a received waveform into two-UI traces and draw it with its slicing level
proc plots::draw_eye {name bench file ylabel label level level_title title} {
    variable work
    set folder [simulate $bench tt {} tt]
    set rows [measure::read_table [file join $folder $file] {time vdiff} 2]
    set ui [expr {$prbs::ui * 1e-9}]
    set traces [fold_eye $rows [expr {$prbs::idle * 1e-9}] $ui $prbs::count 0.5e-9]
    set scaled [lmap trace $traces {
        lmap row $trace {list [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] * 1e3}]}
    }]
    set data [write_data [file join $work $name.dat] $scaled 1]
    say "$name: [llength $traces] traces of two unit intervals, $prbs::count bits of $prbs::ui ns"

    set span [expr {2 * $prbs::ui}]
    set centre [expr {$prbs::ui / 2.0}]
    set body [join [list \
        "set xrange \[0:$span\]" \
        "set xtics 0,10,$span" \
        "set xlabel 'time from a bit boundary at the input (ns)'" \
        "set ylabel '$ylabel'" \
        "set key top center" \
        "set offsets 0, 0, graph 0.22, graph 0.05" \
        "set arrow from $centre, graph 0 to $centre, graph 1 nohead dt 3 lc rgb '#606060'" \
        "set arrow from [expr {$centre + $prbs::ui}], graph 0 to [expr {$centre + $prbs::ui}], graph 1 nohead dt 3 lc rgb '#606060'" \
        "plot '$data' using 1:2 with lines lw 0.7 lc rgb '#a01f77b4' title '$label', \\" \
        "     $level with lines lw 2 dt 2 lc rgb '#000000' title '$level_title'"] \n]
    draw $name $body [title $title [command $bench tt {}]]
}

proc plots::eye {} {
    draw_eye eye receive receive.txt "outp - outn (mV)" \
        "outp - outn, 1 uA PRBS7 at 25 Mb/s" 100 "slicing level, 100 mV" \
        "Eye of outp - outn at tt, extracted core, sliced at the dotted UI centres"
}

proc plots::lane_eye {} {
    draw_eye lane_eye lane_receive lane_receive_1 "dp - dn (mV)" \
        "dp - dn, PRBS7 at 25 Mb/s, 1 uA peak to peak, 0.5 uA average" 0 "slicing level, 0 V" \
        "Eye of dp - dn of the receive lane at tt, loop settled, sliced at the dotted UI centres"
}

proc plots::trim {} {
    variable work
    set bench trim_sweep
    set nominal [read_trim [file join [simulate $bench tt {} tt] trim_sweep.txt] 32]
    set nominal_data [write_data [file join $work trim_nominal.dat] \
        [lmap row $nominal {list [lindex $row 0] [expr {[lindex $row 1] * 1e3}]}]]

    # Draw two samples, because signoff sim takes no fewer, and plot the first.
    set sample [read_trim [file join [simulate $bench tt {--samples 2} tt_sample_1] trim_sweep.txt] 32]
    set sample_data [write_data [file join $work trim_sample.dat] \
        [lmap row $sample {list [lindex $row 0] [expr {[lindex $row 1] * 1e3}]}]]
    say [format "trim: code 16 gives %.3f mV nominal, %.3f mV on mismatch sample 1" \
        [expr {[lindex $nominal 16 1] * 1e3}] [expr {[lindex $sample 16 1] * 1e3}]]

    set body [join [list \
        "set xrange \[-0.5:31.5\]" \
        "set xtics 0,4,31" \
        "set mxtics 4" \
        "set xlabel 'trim code (b4 is the MSB)'" \
        "set ylabel 'outp - outn, dark (mV)'" \
        "set key top left" \
        "set xzeroaxis lt -1" \
        "plot '$nominal_data' using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '#1f77b4' title 'nominal, no mismatch', \\" \
        "     '$sample_data' using 1:2 with linespoints pt 5 ps 0.6 lw 1.5 lc rgb '#d62728' title 'mismatch sample 1 (seed 1)'"] \n]
    draw trim $body [title \
        "Output offset against trim code at tt, extracted core, other blocks schematic" \
        "[command $bench tt {}], and with --samples 2"]
}

proc plots::main {} {
    variable root
    variable work
    variable revision
    cd $root
    file mkdir $work
    set revision [revision]
    say "tree $revision"

    # take the transistor curves of the transimpedance
    set schematic [transimpedance_data schematic [file join [simulate ac tt --schematic tt] ac.txt]]
    set extracted [transimpedance_data extracted [file join [simulate ac tt {} tt] ac.txt]]

    noise
    eye
    trim
    lane_eye

    # add the model curve last
    if {[catch {simulate model tt {} tt} folder]} {
        error "the model curve of doc/transimpedance.png needs bench model, so the plot is not drawn:\n$folder"
    }
    set model [transimpedance_data model [model_table $folder]]
    transimpedance $schematic $extracted $model
    say "done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch plots::main message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
