# Long pattern through the fitted model

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts measure.tcl]
source [file join $root scripts prbs.tcl]
source [file join $root scripts deck.tcl]
source [file join $root model model.tcl]

set corners {tt ss ff slow_cold fast_hot}
set record sweeps/pattern.txt
set scratch [file join $root build pattern]

# PRBS15 once through at 25 Mb/s, 1 uA, after the receive bench's idle
set length 15
set count 32767
set threshold 0.1
set seed 15

# The noise is sampled every nanosecond, which is also the edge time, so
# the grid carries the edges exactly and the noise up to 500 MHz.
set grid 1e-9

# Overload: PRBS7 eight times through with 50 bits (2 us) of 20 uA from bit
# 400, sliced from 3 us after the burst, which the model bench's recovery
# stays under at every corner
set overload_repeats 8
set overload_first 400
set overload_bits 50
set overload_current 20e-6
set overload_recovery_bits 75

# Take the figures of one signoff sim line "BENCH CORNER: name=value, ..."
proc pattern_figures {output bench corner} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[string first "$bench $corner: " $line] != 0} continue
        foreach pair [split [string range $line [string length "$bench $corner: "] end] ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && [measure::is_number $value]} {
                dict set values $name $value
            }
        }
    }
    if {![dict size $values]} {
        error "signoff sim $bench printed no figures at $corner"
    }
    return $values
}

proc pattern_sim {bench corner} {
    if {[catch {exec signoff sim signoff/vantia.toml $bench --corner $corner --samples 0 2>@1} output]} {
        error "signoff sim $bench at $corner failed:\n$output"
    }
    return [pattern_figures $output $bench $corner]
}

# Photocurrent of the pattern at time t, with 1 ns edges from each bit
# boundary, from the current of each bit
proc pattern_level {levels t0 ui edge t} {
    set k [expr {int(floor(($t - $t0) / $ui))}]
    if {$k < 0} {
        return 0.0
    }
    set level [expr {$k < [llength $levels] ? [lindex $levels $k] : 0.0}]
    set before [expr {$k == 0 ? 0.0 : ($k - 1 < [llength $levels] ? [lindex $levels [expr {$k - 1}]] : 0.0)}]
    set into [expr {$t - $t0 - $k * $ui}]
    if {$into >= $edge || $level == $before} {
        return $level
    }
    return [expr {$before + ($level - $before) * $into / $edge}]
}

# Currents of the bits, 1 uA for a one, with an overload burst of count
# bits from first if count is not zero
proc pattern_levels {bits {first 0} {count 0} {current 0.0}} {
    set levels {}
    set k 0
    foreach bit $bits {
        if {$k >= $first && $k < $first + $count} {
            lappend levels $current
        } else {
            lappend levels [expr {$bit * 1e-6}]
        }
        incr k
    }
    return $levels
}

# Wrong bits from bit first to the end, sliced at the UI centre
proc pattern_errors {rows bits t0 ui first} {
    global threshold
    set errors 0
    for {set k $first} {$k < [llength $bits]} {incr k} {
        set value [measure::interpolate $rows 1 [expr {$t0 + ($k + 0.5) * $ui}]]
        if {($value > $threshold) != [lindex $bits $k]} {
            incr errors
        }
    }
    return $errors
}

# Write the source's points: pattern plus white noise of the given density
# (A/rtHz), Gaussian by Box-Muller from a seeded generator. A PWL of a
# million points in the deck costs ngspice time that grows with its square,
# so the points go to a file that an XSPICE filesource reads in order.
proc pattern_source {path levels density seed} {
    global grid
    set t0 [expr {$prbs::idle * 1e-9}]
    set ui [expr {$prbs::ui * 1e-9}]
    set edge [expr {$prbs::edge * 1e-9}]
    set stop [expr {$t0 + ([llength $levels] + 2) * $ui}]
    set sigma [expr {$density * sqrt(0.5 / $grid)}]
    expr {srand($seed)}
    set channel [open $path w]
    set steps [expr {int(round($stop / $grid))}]
    for {set n 0} {$n <= $steps} {incr n} {
        set t [expr {$n * $grid}]
        set noise 0.0
        if {$sigma > 0} {
            set noise [expr {$sigma * sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
        }
        puts $channel [format "%.12g %.6g" $t [expr {[pattern_level $levels $t0 $ui $edge $t] + $noise}]]
    }
    close $channel
    return $stop
}

proc pattern_deck {dir osdi stop corner vectors} {
    set text "pattern: fitted model under a long photocurrent pattern\n"
    append text ".control\npre_osdi $osdi\n.endc\n"
    append text ".include [file join $dir header.spice]\n.include [file join $dir model_card.spice]\n"
    append text "* photocurrent from the points file, 1 A per volt of the filesource\n"
    append text "Asource %vd(\[photo 0\]) points\n"
    append text ".model points filesource (file=\"[file join $dir source.txt]\" amploffset=\[0\] amplscale=\[1\]"
    append text " timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
    append text "Gph 0 in photo 0 1\n"
    append text [model_bench "N1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 vantia_$corner\n"]
    append text ".control\nset wr_singlescale\nset wr_vecnames\nsave outp outn vdd\n"
    append text "tran 1n $stop 0 1n\nlet vdiff = v(outp)-v(outn)\nwrdata pattern.txt $vectors\n.endc\n.end\n"
    deck::write [file join $dir pattern.sp] $text
}

# Slice the pattern and measure its eye
proc pattern_measure {dir bits} {
    global threshold
    set rows [measure::read_table [file join $dir pattern.txt] {time vdiff} 1000]
    set t0 [expr {$prbs::idle * 1e-9}]
    set ui [expr {$prbs::ui * 1e-9}]
    set edge [expr {$prbs::edge * 1e-9}]
    set errors [measure::slice_errors $rows $bits $t0 $ui $threshold 0]
    set latency [measure::latency $rows $bits $t0 $ui $edge $threshold]
    set centre [measure::eye_opening $rows $bits $t0 $ui 0 0]
    set delayed [measure::eye_opening $rows $bits $t0 $ui $latency 0]
    return [list $errors $latency $centre $delayed]
}

set osdi [file normalize build/model/vantia.osdi]
if {![file exists $osdi]} {
    puts stderr "pattern: $osdi is missing, run make model"
    exit 1
}
set handle [open $record w]
puts $handle "# Generated by scripts/pattern.tcl (make pattern); do not edit by hand."
puts $handle "# The Verilog-A model, fitted at each corner by the bench model (core extracted), under"
puts $handle "# PRBS$length once through ($count bits) at 25 Mb/s, 1 uA, code 16, with white input noise at"
puts $handle "# the model's density at 20 MHz added from a points file read as a PWL (seed $seed plus the corner's index)."
puts $handle "# The same model under the receive bench's PRBS7 without noise is set beside the transistors."
puts $handle "# PRBS7 $overload_repeats times through with the same noise and $overload_bits bits of [expr {round($overload_current * 1e6)}] uA from bit $overload_first checks"
puts $handle "# that the model's outputs stay within the rails and that it recovers."
set start [clock seconds]
set failed 0

foreach corner $corners {
    set dir [file join $scratch $corner]
    file delete -force $dir
    file mkdir $dir
    if {[catch {
        # Fit the model at the corner and keep what the pattern needs
        puts "pattern: fitting the model at $corner"
        flush stdout
        set fitted [pattern_sim model $corner]
        set run [file join $root build signoff vantia.sim.model spec model $corner]
        foreach file {model_card.spice header.spice} {
            file copy -force [file join $run $file] $dir
        }
        set noise [measure::read_table [file join $run model_noise.txt] {frequency inoise_spectrum} 50]
        lassign [measure::noise_peak $noise 1e6 20e6] - density

        # The transistors under PRBS7, for comparison
        puts "pattern: receive bench on the transistors at $corner"
        flush stdout
        set receive [pattern_sim receive $corner]

        # The model under PRBS7 without noise, then PRBS15 with noise
        foreach {name bits noise_density} [list prbs7 [prbs::sequence $prbs::count] 0.0 \
                prbs$length [prbs::lfsr $length $count] $density] {
            puts "pattern: $name through the model at $corner"
            flush stdout
            set stop [pattern_source [file join $dir source.txt] [pattern_levels $bits] $noise_density \
                [expr {$seed + [lsearch $corners $corner]}]]
            pattern_deck $dir $osdi $stop $corner vdiff
            deck::ngspice $dir [file join $dir pattern.sp]
            set result($name) [pattern_measure $dir $bits]
        }

        # PRBS7 with noise and an overload burst, sliced after its recovery
        puts "pattern: overload burst through the model at $corner"
        flush stdout
        set bits [prbs::lfsr 7 [expr {127 * $overload_repeats}]]
        set stop [pattern_source [file join $dir source.txt] \
            [pattern_levels $bits $overload_first $overload_bits $overload_current] $density \
            [expr {$seed + [lsearch $corners $corner]}]]
        pattern_deck $dir $osdi $stop $corner "vdiff v(outp) v(outn) v(vdd)"
        deck::ngspice $dir [file join $dir pattern.sp]
        set rows [measure::read_table [file join $dir pattern.txt] {time vdiff v(outp) v(outn) v(vdd)} 1000]
        set t0 [expr {$prbs::idle * 1e-9}]
        set ui [expr {$prbs::ui * 1e-9}]
        set after [expr {$overload_first + $overload_bits + $overload_recovery_bits}]
        set overload_errors [pattern_errors $rows $bits $t0 $ui $after]
        set overload_excess [model_rail_excess $rows]

        lassign $result(prbs7) - latency7 centre7 delayed7
        lassign $result(prbs$length) errors latency centre delayed
        puts $handle "\n## $corner"
        puts $handle [format "model fit: bandwidth %.2f MHz against %.2f MHz on the transistors (error %.2f %%)" \
            [dict get $fitted model_bandwidth_mhz] [dict get $fitted bandwidth_mhz] [dict get $fitted bandwidth_error_pct]]
        puts $handle [format "input noise added: %.3f pA/rtHz white (model %.3f, transistors %.3f pA/rtHz at the highest from 1 to 20 MHz)" \
            [expr {$density * 1e12}] [dict get $fitted model_noise_pa] [dict get $fitted noise_pa]]
        puts $handle [format "prbs%d with noise: %d wrong bits of %d, latency %.2f ns, eye %.1f mV at the UI centre and %.1f mV one latency later" \
            $length $errors $count [expr {$latency * 1e9}] [expr {$centre * 1e3}] [expr {$delayed * 1e3}]]
        puts $handle [format "prbs7 without noise: model eye %.1f / %.1f mV, latency %.2f ns; transistors %.1f / %.1f mV, latency %.2f ns" \
            [expr {$centre7 * 1e3}] [expr {$delayed7 * 1e3}] [expr {$latency7 * 1e9}] \
            [dict get $receive eye_centre_mv] [dict get $receive eye_delayed_mv] [dict get $receive latency_ns]]
        puts $handle [format "prbs7 with noise and %d bits of %.0f uA from bit %d: %d wrong bits of %d from %d bits after the burst; outputs at most %.4f mV beyond the rails" \
            $overload_bits [expr {$overload_current * 1e6}] $overload_first $overload_errors \
            [expr {[llength $bits] - $after}] $overload_recovery_bits [expr {$overload_excess * 1e3}]]
        if {$overload_errors > 0 || $overload_excess > 1e-3} {
            error "the model did not recover from the overload burst within the rails"
        }
        set differ [expr {100 * abs($centre7 * 1e3 - [dict get $receive eye_centre_mv]) / [dict get $receive eye_centre_mv]}]
        if {$differ > 5} {
            puts $handle [format "note: the model's eye at the UI centre differs from the transistors' by %.1f %%" $differ]
        }
        flush $handle
    } message]} {
        puts stderr "pattern: $corner: $message"
        puts $handle "\n## $corner\nFAILED: [lindex [split $message \n] 0]"
        incr failed
    }
}
puts $handle "\n# [expr {[clock seconds] - $start}] s, $failed corners failed"
close $handle
puts "pattern: see $record"
if {$failed} {
    exit 1
}
