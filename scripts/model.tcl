# Model bench: fit the Verilog-A model from the blocks and compare

set here [file dirname [info script]]
source [file join $here loopnet.tcl]
source [file join $here deck.tcl]
source [file join $here fit.tcl]

# Bench elements, shared by the transistor and model decks
set photodiode 1e-12
set load 0.5e-12

# Fit bands: the TIA and post-amplifier up to 200 MHz at ten points a decade,
# the noise where the specification reads it and below, down to where 1/f
# shows
set fit_top 200e6
set fit_stride 5
set noise_min 1e6
set noise_max 20e6

proc model_values {log names} {
    set text [deck::read $log]
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            error "$log has no line '$name = ...'"
        }
        if {![measure::is_number $value]} {
            error "$log: $name = '$value' is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Bench around the front end: photodiode, loads, supply, bias, trim pins at code 16
proc model_bench {top} {
    global photodiode load
    set text "Vdd vdd 0 {vdd}\n"
    append text "Ibias vdd ibias_source dc 10u\nRbias vdd ibias_source 10Meg\n"
    append text "Vsense_bias ibias_source ibias 0\n"
    append text "Cpd in 0 $photodiode\n"
    append text "Cloadp outp 0 $load\nCloadn outn 0 $load\n"
    foreach bit {0 1 2 3 4} {
        set level [expr {$bit == 4 ? "{vdd}" : 0}]
        append text "Vtrim$bit t$bit 0 dc $level\nRtrim$bit t$bit trim$bit 1k\n"
    }
    append text $top
    return $text
}

# Front end as top-level blocks, so each block's nodes can be probed, with
# a sense source between the DAC and the dummy input
proc model_blocks {} {
    lassign [loopnet::subckt [deck::read cells/vantia.spice] vantia] ports body
    set lines {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set words [lmap word $words {expr {$word eq "vss" ? "0" : $word}}]
        if {[string equal -nocase [lindex $words 0] Xdac]} {
            lset words 1 dac_out
        }
        lappend lines [join $words " "]
    }
    lappend lines "Vsense_dac ref_in dac_out 0"
    return "[join $lines \n]\n"
}

proc model_transistor_decks {dir} {
    global env
    set head ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    set blocks [model_blocks]
    set save ".control\nset wr_singlescale\nset wr_vecnames\n"

    # Drive the signal input: operating point, trim step, AC and noise
    set text "model: front end driven at the signal input\n$head$blocks"
    append text [model_bench "Iph 0 in dc 0 ac 1\nIout 0 sig_out dc 0 ac 0\n"]
    append text $save
    # noise first, so its spectrum is the plot noise1
    append text "noise v(outp,outn) Iph oct 8 19.53125k 20meg\nsetplot noise1\n"
    append text "wrdata front_noise.txt inoise_spectrum\n"
    append text "op\n"
    foreach {name probe} {
        sig_vin v(in) sig_vout v(sig_out) ref_vin v(ref_in) ref_vout v(ref_out)
        outp v(outp) outn v(outn) supply -i(vdd) bias_v v(ibias) bias_i i(vsense_bias)
    } {
        append text "let $name = $probe\necho \"$name = \$&$name\"\n"
    }
    foreach {code levels} {0 {0 0 0 0 0} 31 {vdd vdd vdd vdd vdd}} {
        foreach bit {0 1 2 3 4} level $levels {
            set value [expr {$level eq "vdd" ? "\$&vdd_level" : 0}]
            append text "alter vtrim$bit dc = $value\n"
        }
        append text "op\nlet dac$code = i(vsense_dac)\necho \"dac$code = \$&dac$code\"\n"
    }
    foreach bit {0 1 2 3} {
        append text "alter vtrim$bit dc = 0\n"
    }
    append text "alter vtrim4 dc = \$&vdd_level\n"
    append text "ac dec 50 10k 1g\n"
    append text "let vdiff = v(outp)-v(outn)\nlet vtia = v(ref_out)-v(sig_out)\n"
    append text "wrdata front_signal.txt v(in) v(xcore.gp_sig) v(sig_out) vtia vdiff\n"
    append text "alter iph acmag = 0\nalter iout acmag = 1\nac dec 50 10k 1g\n"
    append text "wrdata front_signal_out.txt v(in) v(xcore.gp_sig) v(sig_out)\n"
    append text ".endc\n.end\n"
    # the supply level for the trim pins, read from the bench's own source
    set text [string map [list "op\n" "op\nlet vdd_level = v(vdd)\n"] $text]
    deck::write [file join $dir front_signal.sp] $text

    # Drive the dummy input: AC only
    set text "model: front end driven at the dummy input\n$head$blocks"
    append text [model_bench "Iph 0 in dc 0\nIref 0 ref_in dc 0 ac 1\nIout 0 ref_out dc 0 ac 0\n"]
    append text $save
    append text "ac dec 50 10k 1g\n"
    append text "wrdata front_dummy.txt v(ref_in) v(xcore.gp_ref) v(ref_out)\n"
    append text "alter iref acmag = 0\nalter iout acmag = 1\nac dec 50 10k 1g\n"
    append text "wrdata front_dummy_out.txt v(ref_in) v(xcore.gp_ref) v(ref_out)\n"
    append text ".endc\n.end\n"
    deck::write [file join $dir front_dummy.sp] $text
}

# Points {frequency into_input into_output vin vgate vout} up to the fit's
# top, for a unit current into the input or the output
proc model_tia_points {rows drive extra} {
    global fit_top fit_stride
    set points {}
    set index 0
    foreach row $rows {
        lassign $row frequency vin_re vin_im gate_re gate_im out_re out_im
        if {$frequency > $fit_top} break
        if {[incr index] % $fit_stride != 1} continue
        set omega [expr {2 * $fit::pi * $frequency}]
        # the photodiode's own current leaves the input before the TIA
        set into_input [list [expr {($drive eq "input") + $omega * $extra * $vin_im}] \
            [expr {-$omega * $extra * $vin_re}]]
        set into_output [list [expr {$drive eq "output"}] 0]
        lappend points [list $frequency $into_input $into_output [list $vin_re $vin_im] \
            [list $gate_re $gate_im] [list $out_re $out_im]]
    }
    return $points
}

proc model_card {parameters} {
    set card ".model vantia_fit vantia"
    foreach name [lsort [dict keys $parameters]] {
        append card "\n+ $name=[format %.6e [dict get $parameters $name]]"
    }
    return "$card\n"
}

proc model_deck {dir osdi card} {
    global env
    set text "model: Verilog-A front end with the fitted parameters\n"
    append text ".control\npre_osdi $osdi\n.endc\n"
    # the header brings the corner's supply, temperature and options
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text $card
    append text [model_bench "Iph 0 in dc 0 ac 1\nN1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 vantia_fit\n"]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "noise v(outp,outn) Iph oct 8 19.53125k 20meg\nsetplot noise1\n"
    append text "wrdata model_noise.txt inoise_spectrum\n"
    append text "op\nlet offset = v(outp)-v(outn)\necho \"model_offset = \$&offset\"\n"
    append text "ac dec 50 10k 1g\nlet vdiff = v(outp)-v(outn)\nwrdata model_ac.txt vdiff\n"
    append text ".endc\n.end\n"
    deck::write [file join $dir model.sp] $text
}

proc model_main {} {
    global env photodiode fit_top fit_stride noise_min noise_max
    deck::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set dir $env(SIGNOFF_DIR)
    set osdi [file normalize build/model/vantia.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing, run make model"
    }

    # Simulate the transistors
    model_transistor_decks $dir
    foreach name {front_signal front_dummy} {
        puts "model: running $name.sp"
        deck::ngspice $dir [file join $dir $name.sp]
    }
    set dc [model_values [file join $dir front_signal.log] \
        {sig_vin sig_vout ref_vin ref_vout outp outn supply bias_v bias_i dac0 dac31}]
    set signal [measure::read_table [file join $dir front_signal.txt] \
        {frequency v(in) v(in) v(xcore.gp_sig) v(xcore.gp_sig) v(sig_out) v(sig_out) vtia vtia vdiff vdiff} 100]
    set signal_out [measure::read_table [file join $dir front_signal_out.txt] \
        {frequency v(in) v(in) v(xcore.gp_sig) v(xcore.gp_sig) v(sig_out) v(sig_out)} 100]
    set dummy [measure::read_table [file join $dir front_dummy.txt] \
        {frequency v(ref_in) v(ref_in) v(xcore.gp_ref) v(xcore.gp_ref) v(ref_out) v(ref_out)} 100]
    set dummy_out [measure::read_table [file join $dir front_dummy_out.txt] \
        {frequency v(ref_in) v(ref_in) v(xcore.gp_ref) v(xcore.gp_ref) v(ref_out) v(ref_out)} 100]
    set noise [measure::read_table [file join $dir front_noise.txt] {frequency inoise_spectrum} 50]

    # Fit each TIA with the post-amplifier as its load
    set parameters {}
    foreach {side by_input by_output extra} [list sig [lmap row $signal {lrange $row 0 6}] $signal_out $photodiode \
            ref $dummy $dummy_out 0.0] {
        set points [concat [model_tia_points $by_input input $extra] [model_tia_points $by_output output $extra]]
        set tia [fit::tia $points $extra]
        set error [fit::tia_error $tia $points $extra]
        puts [format "model: %s TIA fitted, worst error %.2f %% up to %.0f MHz" $side [expr {$error * 100}] [expr {$fit_top / 1e6}]]
        if {$error > $fit::tolerance} {
            error [format "the %s TIA fit misses its own simulation by %.1f %%" $side [expr {$error * 100}]]
        }
        dict for {name value} $tia {
            dict set parameters ${side}_$name $value
        }
        set fitted($side) $tia
    }
    dict set parameters sig_vin [dict get $dc sig_vin]
    dict set parameters sig_vout [dict get $dc sig_vout]
    dict set parameters ref_vin [dict get $dc ref_vin]
    dict set parameters ref_vout [dict get $dc ref_vout]

    # Fit the post-amplifier from the signal TIA's output to outp - outn. The
    # dummy's output is not held still by its TIA above about 20 MHz: the
    # pair's gates couple it through the shared tails, so that share is
    # taken into the post-amplifier's response, not into ref_out.
    set points {}
    foreach row $signal {
        if {[lindex $row 0] > $fit_top} break
        lappend points [list [lindex $row 0] [fit::sub {0 0} [lrange $row 5 6]] [lrange $row 9 10]]
    }
    set post [fit::post $points]
    set error [fit::post_error $post $points]
    puts [format "model: post-amplifier fitted, worst error %.2f %%" [expr {$error * 100}]]
    if {$error > $fit::tolerance} {
        error [format "the post-amplifier fit misses its own simulation by %.1f %%" [expr {$error * 100}]]
    }

    # Refine both on the front end's own response, the figure the row reads
    set rows {}
    set index 0
    foreach row $signal {
        if {[lindex $row 0] > $fit_top} break
        if {[incr index] % $fit_stride != 1} continue
        lappend rows [list [lindex $row 0] [lindex $row 9] [lindex $row 10]]
    }
    set before [fit::front_error $fitted(sig) $post $rows $photodiode]
    lassign [fit::front_refine $fitted(sig) $post $rows $photodiode {cf co gmp cx} {gain p1 p2}] fitted(sig) post
    set after [fit::front_error $fitted(sig) $post $rows $photodiode]
    puts [format "model: front end refined, rms error %.2f %% before and %.2f %% after" \
        [expr {$before * 100}] [expr {$after * 100}]]
    dict for {name value} $fitted(sig) {
        dict set parameters sig_$name $value
    }
    foreach name {gain z1 p1 p2} {
        dict set parameters post_$name [dict get $post $name]
    }
    dict set parameters post_vcm [expr {([dict get $dc outp] + [dict get $dc outn]) / 2}]

    # Take the offset, trim step, supply and bias pin from the operating points
    dict set parameters offset [expr {[dict get $dc outp] - [dict get $dc outn]}]
    dict set parameters lsb [expr {([dict get $dc dac31] - [dict get $dc dac0]) / 31.0}]
    dict set parameters idd [dict get $dc supply]
    dict set parameters gbias [expr {[dict get $dc bias_i] / [dict get $dc bias_v]}]

    # Fit the input noise, the voltage term shaped by the fitted signal TIA
    set points {}
    foreach row $noise {
        lassign $row frequency density
        if {$frequency > $noise_max * (1 + 1e-9)} break
        set from_input [fit::tia_solve $fitted(sig) $frequency 1.0 0.0 $photodiode]
        set from_output [fit::tia_solve $fitted(sig) $frequency 0.0 1.0 $photodiode]
        set gm [expr {[dict get $fitted(sig) gmn] + [dict get $fitted(sig) gmp]}]
        set share [expr {$gm * [fit::abs [lindex $from_output 2]] / [fit::abs [lindex $from_input 2]]}]
        lappend points [list $frequency $density [expr {$share * $share}]]
    }
    set density [fit::noise $points]
    set error [fit::noise_error $density $points]
    puts [format "model: input noise fitted, worst error %.2f %%" [expr {$error * 100}]]
    if {$error > $fit::tolerance} {
        error [format "the noise fit misses its own simulation by %.1f %%" [expr {$error * 100}]]
    }
    dict set parameters noise_white [dict get $density white]
    dict set parameters noise_flicker [dict get $density flicker]
    dict set parameters noise_voltage [dict get $density voltage]

    # Simulate the model with the fitted parameters
    set card [model_card $parameters]
    deck::write [file join $dir model_card.spice] $card
    foreach name [lsort [dict keys $parameters]] {
        puts [format "model: %s = %.6g" $name [dict get $parameters $name]]
    }
    model_deck $dir $osdi $card
    puts "model: running model.sp"
    deck::ngspice $dir [file join $dir model.sp]
    set model_dc [model_values [file join $dir model.log] {model_offset}]
    set model_ac [measure::read_table [file join $dir model_ac.txt] {frequency vdiff vdiff} 100]
    set model_noise [measure::read_table [file join $dir model_noise.txt] {frequency inoise_spectrum} 50]

    # Compare the two on the same measures
    lassign [fit::bandwidth [lmap row $signal {list [lindex $row 0] [lindex $row 9] [lindex $row 10]}]] \
        bandwidth peaking
    lassign [fit::bandwidth $model_ac] model_bandwidth model_peaking
    set transimpedance [fit::abs [lrange [lindex $signal 0] 7 8]]
    set sig_low [fit::tia_solve $fitted(sig) [lindex $signal 0 0] 1.0 0.0 $photodiode]
    set model_transimpedance [fit::abs [lindex $sig_low 2]]
    lassign [measure::noise_peak $noise $noise_min $noise_max] - noise_peak
    lassign [measure::noise_peak $model_noise $noise_min $noise_max] - model_noise_peak
    set offset [dict get $parameters offset]

    puts [format "transimpedance_kohm = %.4f" [expr {$transimpedance / 1e3}]]
    puts [format "model_transimpedance_kohm = %.4f" [expr {$model_transimpedance / 1e3}]]
    puts [format "bandwidth_mhz = %.4f" [expr {$bandwidth / 1e6}]]
    puts [format "model_bandwidth_mhz = %.4f" [expr {$model_bandwidth / 1e6}]]
    puts [format "peaking_db = %.4f" $peaking]
    puts [format "model_peaking_db = %.4f" $model_peaking]
    puts [format "noise_pa = %.4f" [expr {$noise_peak * 1e12}]]
    puts [format "model_noise_pa = %.4f" [expr {$model_noise_peak * 1e12}]]
    puts [format "offset_mv = %.4f" [expr {$offset * 1e3}]]
    puts [format "model_offset_mv = %.4f" [expr {[dict get $model_dc model_offset] * 1e3}]]
    puts [format "bandwidth_error_pct = %.4f" [expr {100 * abs($model_bandwidth - $bandwidth) / $bandwidth}]]
}

# Run as the bench, not when a test sources the procs
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch model_main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
