# Model bench: fit the Verilog-A model from the blocks and compare

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts loopnet.tcl]
source [file join $scripts deck.tcl]
source [file join $here fit.tcl]

# Bench elements, shared by the transistor and model decks
set photodiode 1e-12
set load 0.5e-12

# Cases that the fit does not see: a larger photodiode and heavier loads
set photodiode_large 1.5e-12
set load_large 1e-12

# Overload: a 20 uA photocurrent pulse with 1 ns edges, and the band within
# which outp - outn counts as recovered, a tenth of the slicing level
set pulse_current 20e-6
set pulse_start 1e-6
set pulse_width 2e-6
set pulse_stop 9e-6
set recovery_band 0.01

# Fit bands: the TIA and post-amplifier up to 200 MHz at ten points a decade,
# the noise where the specification reads it and below, down to where 1/f
# shows
set fit_top 200e6
set fit_stride 5
set noise_min 1e6
set noise_max 20e6

# The output stage is read up to 3 MHz, below the signal TIA's loop, which
# answers a current into outp through the pair's gate-drain capacitance
set output_top 3e6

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

# The photocurrent pulse as an ngspice source on the input
proc model_pulse {} {
    global pulse_current pulse_start pulse_width
    return [format "Ipulse 0 in dc 0 pulse(0 %g %g 1n 1n %g 1)\n" $pulse_current $pulse_start $pulse_width]
}

# The core with both PMOS gates brought out as ports, so that a current can
# be driven into each. The gate equation is homogeneous without that drive,
# and its capacitances would be known only as ratios.
proc model_core {netlist} {
    lassign [loopnet::subckt $netlist tia_core] ports body
    foreach net {gp_sig gp_ref} {
        set found 0
        foreach line $body {
            if {[lsearch -exact [lrange [regexp -all -inline {\S+} $line] 1 end] $net] >= 0} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "the core's netlist has no net $net"
        }
    }
    return [loopnet::format tia_core_gates [concat $ports gp_sig gp_ref] $body]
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
        if {[string equal -nocase [lindex $words 0] Xcore]} {
            set words [lmap word $words {expr {$word eq "vdd" ? "vdd_core" : $word}}]
            set words [concat [lrange $words 0 end-1] gp_sig gp_ref tia_core_gates]
        }
        lappend lines [join $words " "]
    }
    lappend lines "Vsense_dac ref_in dac_out 0"
    lappend lines "Vsense_core vdd vdd_core 0"
    return "[join $lines \n]\n"
}

# Echo lines for the operating point's figures
proc model_echo {prefix pairs} {
    set text ""
    foreach {name probe} $pairs {
        append text "let $prefix$name = $probe\necho \"$prefix$name = \$&$prefix$name\"\n"
    }
    return $text
}

proc model_transistor_decks {dir} {
    global env photodiode_large load_large pulse_stop
    set head ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append head [model_core [deck::read $env(SIGNOFF_NETLIST)]]
    set blocks [model_blocks]
    set save ".control\nset wr_singlescale\nset wr_vecnames\n"
    set nodes {v(in) v(gp_sig) v(sig_out)}
    set sources "Iph 0 in dc 0 ac 1\nIgate 0 gp_sig dc 0 ac 0\nIout 0 sig_out dc 0 ac 0\n"
    append sources "Ipostp 0 outp dc 0 ac 0\n"

    # Drive the signal input: noise, operating points, trim step, overloads,
    # the DC transfer and AC from each drive
    set text "model: front end driven at the signal input\n$head$blocks"
    append text [model_bench $sources]
    append text $save
    # noise first, so its spectrum is the plot noise1
    append text "noise v(outp,outn) Iph oct 8 19.53125k 20meg\nsetplot noise1\n"
    append text "wrdata front_noise.txt inoise_spectrum\n"
    append text "op\n"
    append text [model_echo "" {
        sig_vin v(in) sig_vout v(sig_out) ref_vin v(ref_in) ref_vout v(ref_out)
        outp v(outp) outn v(outn) supply -i(vdd) bias_v v(ibias) bias_i i(vsense_bias) vdd v(vdd)
        core_i i(vsense_core)
    }]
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
    # the supply level for the trim pins, read from the bench's own source
    set text [string map [list "op\n" "op\nlet vdd_level = v(vdd)\n"] $text]

    # overload both ways, for the clipping levels
    foreach {name current} {over 20u under -20u} {
        append text "alter iph dc = $current\nop\n"
        append text [model_echo "${name}_" {in v(in) sig_out v(sig_out) outp v(outp) outn v(outn)}]
    }
    append text "alter iph dc = 0\n"

    # the transfer in DC, up to overload, and the inverter's balance for a
    # DC current into the PMOS gate, which moves it by about 1.1 V
    append text "dc iph 0 20u 0.25u\nwrdata front_transfer.txt v(sig_out) v(ref_out) v(outp) v(outn)\n"
    append text "dc igate -3u 1u 0.1u\nwrdata front_gate.txt v(in) v(gp_sig) v(sig_out) v(pbias)\n"

    # AC from each drive
    append text "ac dec 50 10k 1g\n"
    append text "let vdiff = v(outp)-v(outn)\nlet vtia = v(ref_out)-v(sig_out)\n"
    append text "wrdata front_signal.txt [join $nodes] vtia vdiff\n"
    foreach {off on stem} {iph igate gate igate iout out iout ipostp post} {
        append text "alter $off acmag = 0\nalter $on acmag = 1\nac dec 50 10k 1g\n"
        if {$stem eq "post"} {
            append text "wrdata front_signal_post.txt v(outp) v(outn)\n"
        } else {
            append text "wrdata front_signal_$stem.txt [join $nodes]\n"
        }
    }
    append text "alter ipostp acmag = 0\nalter iph acmag = 1\n"

    # the cases that the fit does not see
    append text "alter cpd = $photodiode_large\nac dec 50 10k 1g\n"
    append text "let vdiff = v(outp)-v(outn)\nwrdata front_photodiode.txt vdiff\n"
    append text "alter cpd = $::photodiode\nalter cloadp = $load_large\nalter cloadn = $load_large\n"
    append text "ac dec 50 10k 1g\nlet vdiff = v(outp)-v(outn)\nwrdata front_load.txt vdiff\n"
    append text ".endc\n.end\n"
    deck::write [file join $dir front_signal.sp] $text

    # Drive the dummy input: AC only
    set text "model: front end driven at the dummy input\n$head$blocks"
    append text [model_bench "Iph 0 in dc 0\nIref 0 ref_in dc 0 ac 1\nIgate 0 gp_ref dc 0 ac 0\nIout 0 ref_out dc 0 ac 0\n"]
    append text $save
    append text "ac dec 50 10k 1g\n"
    append text "wrdata front_dummy.txt v(ref_in) v(gp_ref) v(ref_out)\n"
    foreach {off on stem} {iref igate gate igate iout out} {
        append text "alter $off acmag = 0\nalter $on acmag = 1\nac dec 50 10k 1g\n"
        append text "wrdata front_dummy_$stem.txt v(ref_in) v(gp_ref) v(ref_out)\n"
    }
    append text ".endc\n.end\n"
    deck::write [file join $dir front_dummy.sp] $text

    # Overload pulse and recovery
    set text "model: front end under a photocurrent pulse\n$head$blocks"
    append text [model_bench "Iph 0 in dc 0\n[model_pulse]"]
    append text $save
    append text "save outp outn vdd\n"
    append text "tran 2n $pulse_stop 0 2n\nlet vdiff = v(outp)-v(outn)\n"
    append text "wrdata front_pulse.txt vdiff v(outp) v(outn) v(vdd)\n"
    append text ".endc\n.end\n"
    deck::write [file join $dir front_pulse.sp] $text
}

# Points {frequency into_input into_gate into_output vin vgate vout} up to
# the fit's top, for a unit current into the input, the gate or the output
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
        lappend points [list $frequency $into_input [list [expr {$drive eq "gate"}] 0] \
            [list [expr {$drive eq "output"}] 0] [list $vin_re $vin_im] \
            [list $gate_re $gate_im] [list $out_re $out_im]]
    }
    return $points
}

proc model_card {parameters corner} {
    set card "* vantia_$corner: the Verilog-A model fitted at corner $corner\n"
    append card ".model vantia_$corner vantia"
    foreach name [lsort [dict keys $parameters]] {
        append card "\n+ $name=[format %.6e [dict get $parameters $name]]"
    }
    return "$card\n"
}

# Level at which the clamp must start so that it holds the output where the
# transistors clip, given the current that the rest of the output node's
# equation leaves to it at that overload, positive when the clamp pushes the
# output back towards the middle
proc model_clamp_level {level current side} {
    set scale [expr {[dict get $::clamp g] * [dict get $::clamp knee]}]
    if {$current <= 0} {
        error [format "the inverter's drive does not hold the output at its clipped level %.4f V" $level]
    }
    # invert the softplus, ln(e^y - 1), written for small and large y
    set y [expr {$current / $scale}]
    set inverse [expr {$y > 30 ? $y : log(exp($y) - 1)}]
    set shift [expr {[dict get $::clamp knee] * $inverse}]
    return [expr {$side eq "low" ? $level + $shift : $level - $shift}]
}

# The clamp's conductance and knee. They set how hard and how sharply the
# inverter's output is held at its clipped levels: 10 mS is the order of
# the NMOS in triode, and 5 mV keeps Newton's steps within the knee.
set clamp [dict create g 1e-2 knee 5e-3]

# Fit every parameter from the transistor runs in dir
proc model_fit {dir} {
    global photodiode load fit_top fit_stride noise_min noise_max clamp
    set dc [model_values [file join $dir front_signal.log] {
        sig_vin sig_vout ref_vin ref_vout outp outn supply bias_v bias_i vdd core_i dac0 dac31
        over_in over_sig_out over_outp over_outn under_in under_sig_out under_outp under_outn
    }]
    set columns {frequency v(in) v(in) v(gp_sig) v(gp_sig) v(sig_out) v(sig_out)}
    set signal [measure::read_table [file join $dir front_signal.txt] \
        [concat $columns vtia vtia vdiff vdiff] 100]
    set signal_gate [measure::read_table [file join $dir front_signal_gate.txt] $columns 100]
    set signal_out [measure::read_table [file join $dir front_signal_out.txt] $columns 100]
    set columns {frequency v(ref_in) v(ref_in) v(gp_ref) v(gp_ref) v(ref_out) v(ref_out)}
    set dummy [measure::read_table [file join $dir front_dummy.txt] $columns 100]
    set dummy_gate [measure::read_table [file join $dir front_dummy_gate.txt] $columns 100]
    set dummy_out [measure::read_table [file join $dir front_dummy_out.txt] $columns 100]
    set output [measure::read_table [file join $dir front_signal_post.txt] \
        {frequency v(outp) v(outp) v(outn) v(outn)} 100]
    set transfer [measure::read_table [file join $dir front_transfer.txt] \
        {i-sweep v(sig_out) v(ref_out) v(outp) v(outn)} 20]
    set gate [measure::read_table [file join $dir front_gate.txt] \
        {i-sweep v(in) v(gp_sig) v(sig_out) v(pbias)} 20]
    set noise [measure::read_table [file join $dir front_noise.txt] {frequency inoise_spectrum} 50]

    # Fit each TIA with the post-amplifier as its load
    set parameters {}
    foreach {side by_input by_gate by_output extra} [list \
            sig [lmap row $signal {lrange $row 0 6}] $signal_gate $signal_out $photodiode \
            ref $dummy $dummy_gate $dummy_out 0.0] {
        set points [concat [model_tia_points $by_input input $extra] \
            [model_tia_points $by_gate gate $extra] [model_tia_points $by_output output $extra]]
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
    foreach name {sig_vin sig_vout ref_vin ref_vout} {
        dict set parameters $name [dict get $dc $name]
    }

    # Fit the output stage from a current into outp
    set stage [fit::output_stage [lmap row $output {lrange $row 0 2}] $::output_top $load]
    puts [format "model: output stage fitted, %.1f Ohm and %.1f fF" [dict get $stage rl] [expr {[dict get $stage cout] * 1e15}]]

    # Fit the post-amplifier's transconductance from the signal TIA's output
    # to the current into the loads. The dummy's output is not held still by
    # its TIA above about 20 MHz: the pair's gates couple it through the
    # shared tails, so that share is taken into the post-amplifier's
    # response, not into ref_out.
    set points {}
    foreach row $signal {
        set frequency [lindex $row 0]
        if {$frequency > $fit_top} break
        set admittance [fit::div {1 0} [fit::output_impedance $stage $frequency]]
        lappend points [list $frequency [fit::sub {0 0} [lrange $row 5 6]] [fit::mul [lrange $row 9 10] $admittance]]
    }
    set post [dict merge [fit::post $points] $stage]
    set error [fit::post_error [dict remove $post rl] $points]
    puts [format "model: post-amplifier fitted, worst error %.2f %%" [expr {$error * 100}]]
    if {$error > $fit::tolerance} {
        error [format "the post-amplifier fit misses its own simulation by %.1f %%" [expr {$error * 100}]]
    }
    set rows {}
    set index 0
    foreach row $signal {
        if {[lindex $row 0] > $fit_top} break
        if {[incr index] % $fit_stride != 1} continue
        lappend rows [list [lindex $row 0] [lindex $row 9] [lindex $row 10]]
    }
    set front [fit::front_error $fitted(sig) $post $rows $photodiode]
    puts [format "model: front end rms error %.2f %%" [expr {$front * 100}]]
    dict set parameters post_gm [dict get $post gain]
    foreach name {z1 z2 z3 p1 p2 p3 rl cout} {
        dict set parameters post_$name [dict get $post $name]
    }

    # Take the loads' currents and the pair's limiting from the DC sweep
    set vdd [dict get $dc vdd]
    set rl [dict get $stage rl]
    set iq [expr {($vdd - ([dict get $dc outp] + [dict get $dc outn]) / 2) / $rl}]
    set isteer [expr {($vdd - [dict get $dc over_outn]) / $rl}]
    if {$isteer <= 0 || $isteer > 2 * $iq} {
        error [format "the steered load current %.3g A does not lie within 0 and twice the dark %.3g A" $isteer $iq]
    }
    set gain [expr {[dict get $post gain] * $rl}]
    set dark [lindex $transfer 0]
    set points {}
    foreach row $transfer {
        lassign $row current sig ref outp outn
        set input [expr {($ref - $sig) - ([lindex $dark 2] - [lindex $dark 1])}]
        set x [expr {$gain * $input / (2 * $iq * $rl)}]
        set y [expr {(($outp - $outn) - ([lindex $dark 3] - [lindex $dark 4])) / ($isteer * $rl)}]
        lappend points [list $x $y]
    }
    lassign [fit::sharpness $points [expr {2 * $iq / $isteer}]] sharpness worst
    puts [format "model: pair's limiting fitted, sharpness %.2f, worst error %.2f %% of the full swing" $sharpness [expr {$worst * 100}]]
    if {$worst > $fit::tolerance} {
        error [format "the limiting misses the DC sweep by %.1f %% of the full swing" [expr {$worst * 100}]]
    }
    dict set parameters post_iq $iq
    dict set parameters post_isteer $isteer
    dict set parameters post_sharpness $sharpness

    # Fit the NMOS's curvature where the gate sweep leaves both devices in
    # saturation, the output at least 0.2 V from vss and 0.5 V from vdd
    set points {}
    foreach row $gate {
        lassign $row current vin vgate vout pbias
        if {$vout < 0.2 || $vout > [dict get $dc vdd] - 0.5} continue
        lappend points [list [expr {$vin - [dict get $dc sig_vin]}] [expr {$vgate - $pbias}] \
            [expr {$vout - [dict get $dc sig_vout]}]]
    }
    lassign [fit::curvature $points $fitted(sig)] curve worst
    puts [format "model: NMOS curvature fitted, %.3f V, worst error %.2f %% of the largest PMOS current" \
        $curve [expr {$worst * 100}]]
    if {$worst > $fit::tolerance} {
        error [format "the NMOS's curvature misses the gate sweep by %.1f %%" [expr {$worst * 100}]]
    }
    dict set parameters tia_curve $curve

    # Take the inverter's limits from its current and the overloads both ways
    set idrive [expr {[dict get $dc core_i] / 2}]
    dict set parameters tia_idrive $idrive
    dict set parameters clamp_g [dict get $clamp g]
    dict set parameters clamp_knee [dict get $clamp knee]
    foreach {side sign} {over 1 under -1} {
        set vin [dict get $dc ${side}_in]
        set vout [dict get $dc ${side}_sig_out]
        set drive [fit::nmos [expr {$vin - [dict get $dc sig_vin]}] [dict get $fitted(sig) gmn] $curve]
        set current [expr {$idrive * tanh($drive / $idrive) + [dict get $fitted(sig) go] * ($vout - [dict get $dc sig_vout]) \
            - [dict get $fitted(sig) gf] * ($vin - $vout)}]
        set level($side) [model_clamp_level $vout [expr {$sign * $current}] [expr {$sign > 0 ? "low" : "high"}]]
    }
    dict set parameters tia_vlow $level(over)
    dict set parameters tia_vhigh $level(under)

    # Take the offset, trim step, supply and bias pin from the operating points
    dict set parameters offset [expr {[dict get $dc outp] - [dict get $dc outn]}]
    dict set parameters lsb [expr {([dict get $dc dac31] - [dict get $dc dac0]) / 31.0}]
    set loads [expr {(2 * $vdd - [dict get $dc outp] - [dict get $dc outn]) / $rl}]
    dict set parameters idd [expr {[dict get $dc supply] - [dict get $dc bias_i] - $loads}]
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
    return [list $parameters $dc $fitted(sig)]
}

proc model_deck {dir osdi card name} {
    global env photodiode photodiode_large load load_large pulse_stop
    set text "model: Verilog-A front end with the fitted parameters\n"
    append text ".control\npre_osdi $osdi\n.endc\n"
    # the header brings the corner's supply, temperature and options
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text $card
    append text [model_bench "Iph 0 in dc 0 ac 1\n[model_pulse]N1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 $name\n"]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "noise v(outp,outn) Iph oct 8 19.53125k 20meg\nsetplot noise1\n"
    append text "wrdata model_noise.txt inoise_spectrum\n"
    append text "op\n"
    append text [model_echo "model_" {offset v(outp)-v(outn) supply -i(vdd)}]
    append text "ac dec 50 10k 1g\nlet vdiff = v(outp)-v(outn)\nwrdata model_ac.txt vdiff\n"
    append text "alter cpd = $photodiode_large\nac dec 50 10k 1g\n"
    append text "let vdiff = v(outp)-v(outn)\nwrdata model_photodiode.txt vdiff\n"
    append text "alter cpd = $photodiode\nalter cloadp = $load_large\nalter cloadn = $load_large\n"
    append text "ac dec 50 10k 1g\nlet vdiff = v(outp)-v(outn)\nwrdata model_load.txt vdiff\n"
    append text "alter cloadp = $load\nalter cloadn = $load\n"
    append text "tran 2n $pulse_stop 0 2n\nlet vdiff = v(outp)-v(outn)\n"
    append text "wrdata model_pulse.txt vdiff v(outp) v(outn) v(vdd)\n"
    append text ".endc\n.end\n"
    deck::write [file join $dir model.sp] $text
}

# Largest distance by which either output leaves the rails over rows
# {time vdiff outp outn vdd}, zero while both stay within them
proc model_rail_excess {rows} {
    if {![llength $rows]} {
        error "no rows to read the rails from"
    }
    set excess 0.0
    foreach row $rows {
        lassign $row time vdiff outp outn vdd
        set excess [expr {max($excess, $outp - $vdd, $outn - $vdd, -$outp, -$outn)}]
    }
    return $excess
}

# Figures of a pulse run: outp - outn at the pulse's end, its largest swing
# below the dark level after the pulse, and the time from the falling edge
# until it stays within the band of its dark level
proc model_pulse_figures {rows} {
    global pulse_start pulse_width recovery_band
    set dark [measure::interpolate $rows 1 [expr {$pulse_start * 0.99}]]
    set end [expr {$pulse_start + $pulse_width}]
    set overload [expr {[measure::interpolate $rows 1 [expr {$end * 0.999}]] - $dark}]
    set undershoot 0.0
    foreach row $rows {
        if {[lindex $row 0] > $end} {
            set undershoot [expr {max($undershoot, $dark - [lindex $row 1])}]
        }
    }
    set recovery [measure::recovery_time [lmap row $rows {lrange $row 0 1}] $end $dark $recovery_band]
    return [list $overload $undershoot $recovery]
}

proc model_main {} {
    global env photodiode load fit_top noise_min noise_max
    deck::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
    set dir $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set osdi [file normalize build/model/vantia.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing, run make model"
    }

    # Simulate the transistors
    model_transistor_decks $dir
    foreach name {front_signal front_dummy front_pulse} {
        puts "model: running $name.sp"
        deck::ngspice $dir [file join $dir $name.sp]
    }

    # Fit the model
    lassign [model_fit $dir] parameters dc tia
    set name vantia_$corner
    set card [model_card $parameters $corner]
    deck::write [file join $dir model_card.spice] $card
    foreach parameter [lsort [dict keys $parameters]] {
        puts [format "model: %s = %.6g" $parameter [dict get $parameters $parameter]]
    }

    # Simulate the model with the fitted parameters
    model_deck $dir $osdi $card $name
    puts "model: running model.sp"
    deck::ngspice $dir [file join $dir model.sp]
    model_compare $dir $parameters $dc $tia
}

proc model_compare {dir parameters dc tia} {
    global photodiode noise_min noise_max
    set model_dc [model_values [file join $dir model.log] {model_offset model_supply}]
    set signal [measure::read_table [file join $dir front_signal.txt] \
        {frequency v(in) v(in) v(gp_sig) v(gp_sig) v(sig_out) v(sig_out) vtia vtia vdiff vdiff} 100]
    set noise [measure::read_table [file join $dir front_noise.txt] {frequency inoise_spectrum} 50]
    set model_noise [measure::read_table [file join $dir model_noise.txt] {frequency inoise_spectrum} 50]
    foreach {figure file} {nominal ac photodiode photodiode load load} {
        set name [expr {$figure eq "nominal" ? "front_signal" : "front_$file"}]
        if {$figure eq "nominal"} {
            set rows [lmap row $signal {list [lindex $row 0] [lindex $row 9] [lindex $row 10]}]
        } else {
            set rows [measure::read_table [file join $dir front_$file.txt] {frequency vdiff vdiff} 100]
        }
        lassign [fit::bandwidth $rows] bandwidth($figure) peaking($figure)
        set rows [measure::read_table [file join $dir model_$file.txt] {frequency vdiff vdiff} 100]
        lassign [fit::bandwidth $rows] model_bandwidth($figure) model_peaking($figure)
    }
    set pulse [measure::read_table [file join $dir front_pulse.txt] {time vdiff v(outp) v(outn) v(vdd)} 100]
    set model_pulse [measure::read_table [file join $dir model_pulse.txt] {time vdiff v(outp) v(outn) v(vdd)} 100]
    lassign [model_pulse_figures $pulse] overload undershoot recovery
    lassign [model_pulse_figures $model_pulse] model_overload model_undershoot model_recovery
    set excess [model_rail_excess $model_pulse]

    set transimpedance [fit::abs [lrange [lindex $signal 0] 7 8]]
    set sig_low [fit::tia_solve $tia [lindex $signal 0 0] 1.0 0.0 $photodiode]
    set model_transimpedance [fit::abs [lindex $sig_low 2]]
    lassign [measure::noise_peak $noise $noise_min $noise_max] - noise_peak
    lassign [measure::noise_peak $model_noise $noise_min $noise_max] - model_noise_peak
    set supply [dict get $dc supply]
    set model_supply [dict get $model_dc model_supply]

    puts [format "transimpedance_kohm = %.4f" [expr {$transimpedance / 1e3}]]
    puts [format "model_transimpedance_kohm = %.4f" [expr {$model_transimpedance / 1e3}]]
    puts [format "bandwidth_mhz = %.4f" [expr {$bandwidth(nominal) / 1e6}]]
    puts [format "model_bandwidth_mhz = %.4f" [expr {$model_bandwidth(nominal) / 1e6}]]
    puts [format "peaking_db = %.4f" $peaking(nominal)]
    puts [format "model_peaking_db = %.4f" $model_peaking(nominal)]
    puts [format "noise_pa = %.4f" [expr {$noise_peak * 1e12}]]
    puts [format "model_noise_pa = %.4f" [expr {$model_noise_peak * 1e12}]]
    puts [format "offset_mv = %.4f" [expr {[dict get $parameters offset] * 1e3}]]
    puts [format "model_offset_mv = %.4f" [expr {[dict get $model_dc model_offset] * 1e3}]]
    puts [format "bandwidth_error_pct = %.4f" [expr {100 * abs($model_bandwidth(nominal) - $bandwidth(nominal)) / $bandwidth(nominal)}]]
    foreach figure {photodiode load} {
        puts [format "${figure}_bandwidth_mhz = %.4f" [expr {$bandwidth($figure) / 1e6}]]
        puts [format "model_${figure}_bandwidth_mhz = %.4f" [expr {$model_bandwidth($figure) / 1e6}]]
        puts [format "${figure}_error_pct = %.4f" [expr {100 * abs($model_bandwidth($figure) - $bandwidth($figure)) / $bandwidth($figure)}]]
    }
    puts [format "supply_ua = %.4f" [expr {$supply * 1e6}]]
    puts [format "model_supply_ua = %.4f" [expr {$model_supply * 1e6}]]
    puts [format "supply_error_pct = %.4f" [expr {100 * abs($model_supply - $supply) / $supply}]]
    puts [format "overload_mv = %.4f" [expr {$overload * 1e3}]]
    puts [format "model_overload_mv = %.4f" [expr {$model_overload * 1e3}]]
    puts [format "undershoot_mv = %.4f" [expr {$undershoot * 1e3}]]
    puts [format "model_undershoot_mv = %.4f" [expr {$model_undershoot * 1e3}]]
    puts [format "recovery_ns = %.4f" [expr {$recovery * 1e9}]]
    puts [format "model_recovery_ns = %.4f" [expr {$model_recovery * 1e9}]]
    puts [format "model_rail_excess_mv = %.4f" [expr {$excess * 1e3}]]
}

# Run as the bench, not when a test sources the procs
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch model_main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
