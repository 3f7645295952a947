# Figures of doc/design_note.rst: the signal TIA's operating point, its
# transimpedance against the finite-gain formula, and a CF sweep against the
# two-pole formula. Runs outside CI with make note and writes every figure to
# sweeps/design_note.txt. Complex arithmetic comes from the model's
# model/fit.tcl and file access from deck.tcl.
#
# Every run is signoff sim ... --schematic, one at a time. The operating point
# bench (benches/tia_op.sp) is not a bench of signoff/vantia.toml, so the
# script writes a configuration that includes it, build/note/note.toml. The
# CF sweep edits XCF1 and XCF2 in a copy of the tree (build/note/cf), whose
# core netlist is then written again with scripts/coregen.tcl. A second copy
# (build/note/quiet) holds pbias with 10 uF to vdd at both ends of the sweep
# and the drawn side, to show the bias tree's part in the response.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

namespace eval note {
    variable pi [expr {acos(-1)}]
    variable progress stdout

    # Corners of the specification, and those of the sweep
    variable corners {tt ss ff slow_cold fast_hot}
    variable sweep_corners {tt fast_hot}

    # Frequency at which the deck reads the post-amplifier's Miller gains
    variable miller_hz 30e6

    # Figures that tia_op must print
    variable op_names {
        mn_gm mn_gds mn_id mn_cgg mn_cgd mn_cgdo mn_cgso mn_cgbo mn_cdd mn_capbd
        mp_gm mp_gds mp_id mp_cgg mp_cgd mp_cgdo mp_cgso mp_cgbo mp_cdd mp_capbd
        ped_gds ped_cdd ped_capbd ped_cgdo
        post_cgg post_cgd post_cgs post_cgdo post_cgso post_cgbo
        rf rs body_factor rb cf cc c_rf c_rs c_rb cpd v_in v_out
        zt_10k_kohm zt_diff_10k_kohm zt_2m_kohm
        bandwidth_mhz bandwidth_2m_mhz peaking_db peaking_2m_db
        post_gain_d_re post_gain_d_im post_gain_s_re post_gain_s_im
        pbias_2m pbias_10m ibias_2m
    }

    # Figures that the ac bench must print
    variable ac_names {transimpedance_kohm bandwidth_mhz peaking_db postamp_gain}
}

proc note::say {text} {
    variable progress
    if {$progress ne ""} {
        puts $progress "note: $text"
        flush $progress
    }
}

# Reading

proc note::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e30}]
}

# Figures printed as "name = number" lines, one line each. A name that is
# missing, printed twice, or followed by anything but a number fails.
proc note::parse_figures {text names what} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $values $name]} {
            error "$what: $name is printed twice"
        }
        if {![is_number $value]} {
            error "$what: $name = '$value' is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$what: no figure for [join $missing {, }]"
    }
    return $values
}

# Number of segments of a resistor, XNAME1 to XNAMEn, in the tia's netlist
proc note::segments {text name} {
    set count [regexp -all -line "^X${name}\[0-9\]+\\s" $text]
    if {$count == 0} {
        error "cells/tia.spice has no X${name} segments"
    }
    return $count
}

# Ladder coefficients of a res_high_po chain of n equal segments whose body
# capacitance C to vss sits half at each end of each segment. Between its two
# ends the chain acts, to first order in frequency, as R in parallel with
# -between*C, with C/2 from each end to vss; with one end grounded its other
# end sees grounded*C.
proc note::ladder_between {n} {
    return [expr {($n * $n - 1.0) / (6.0 * $n * $n)}]
}

proc note::ladder_grounded {n} {
    return [expr {1.0 / (2.0 * $n) + ($n - 1.0) * (2.0 * $n - 1.0) / (6.0 * $n * $n)}]
}

# The model

# Small-signal figures of the signal TIA from one run of tia_op. Conductances
# in S, capacitances in F. n_rf, n_rs, n_rb are the segment counts.
proc note::model {f n_rf n_rs n_rb} {
    variable pi
    variable miller_hz
    dict with f {}
    set m [dict create]

    # conductances
    dict set m gf [expr {1.0 / $rf}]
    dict set m gs [expr {1.0 / $rs + $ped_gds}]
    dict set m gmn $mn_gm
    dict set m gmp $mp_gm
    dict set m go [expr {$mn_gds + $mp_gds}]

    # each device's gate to its rail, gate to drain, drain to its rail
    set cn_g [expr {$mn_cgg + $mn_cgd + $mn_cgso + $mn_cgbo}]
    set cn_gd [expr {$mn_cgdo - $mn_cgd}]
    set cn_d [expr {$mn_cdd + $mn_capbd}]
    set cp_g [expr {$mp_cgg + $mp_cgd + $mp_cgso + $mp_cgbo}]
    set cp_gd [expr {$mp_cgdo - $mp_cgd}]
    set cp_d [expr {$mp_cdd + $mp_capbd}]
    dict set m cn_g $cn_g
    dict set m cn_gd $cn_gd
    dict set m cn_d $cn_d
    dict set m cp_g $cp_g
    dict set m cp_gd $cp_gd
    dict set m cp_d $cp_d
    dict set m c_ped [expr {$ped_cdd + $ped_capbd + $ped_cgdo}]

    # the post-amplifier's input, gate row of its device with the drain and
    # source gains read at miller_hz
    set c0 [expr {$post_cgg + $post_cgdo + $post_cgso + $post_cgbo}]
    set kd [expr {$post_cgd - $post_cgdo}]
    set ks [expr {$post_cgs - $post_cgso}]
    dict set m c_post [expr {$c0 + $kd * $post_gain_d_re + $ks * $post_gain_s_re}]
    dict set m g_post [expr {-2 * $pi * $miller_hz * ($kd * $post_gain_d_im + $ks * $post_gain_s_im)}]

    # resistor bodies: ends of RF to vss, RF's negative share across it, the
    # grounded chains RS (at in) and RB (at gp)
    dict set m k_rf [ladder_between $n_rf]
    dict set m c_rf_end [expr {$c_rf / 2}]
    dict set m c_rf_across [expr {-[ladder_between $n_rf] * $c_rf}]
    dict set m c_rs_in [expr {[ladder_grounded $n_rs] * $c_rs}]
    dict set m c_rb_gp [expr {[ladder_grounded $n_rb] * $c_rb}]

    # the PMOS gate node: CC to in, the PMOS gate-drain to out, the rest to ground
    set c_gr [expr {$cp_g + [dict get $m c_rb_gp]}]
    set c_gp [expr {$cc + $cp_gd + $c_gr}]
    dict set m c_gr $c_gr
    dict set m c_gp $c_gp
    dict set m k_g [expr {$cc / $c_gp}]
    dict set m k_d [expr {$cp_gd / $c_gp}]
    dict set m f_corner [expr {1 / (2 * $pi * $rb * $c_gp)}]

    # the node capacitances without the gate node (raw) and with it reduced
    # to the two nodes in band (star to mesh)
    dict set m c_in_raw [expr {$cpd + $cn_g + [dict get $m c_rf_end] + [dict get $m c_rs_in] + [dict get $m c_ped]}]
    dict set m c_out_raw [expr {$cn_d + $cp_d + [dict get $m c_rf_end] + [dict get $m c_post]}]
    dict set m c_f_raw [expr {$cf + $cn_gd + [dict get $m c_rf_across]}]
    dict set m c_i [expr {[dict get $m c_in_raw] + $cc * $c_gr / $c_gp}]
    dict set m c_o [expr {[dict get $m c_out_raw] + $cp_gd * $c_gr / $c_gp}]
    dict set m c_f [expr {[dict get $m c_f_raw] + $cc * $cp_gd / $c_gp}]
    dict set m c_f_parasitic [expr {[dict get $m c_f] - $cf}]

    # the inverter's gain below and above the coupling corner. Above it CC
    # is a short, so RB hangs from the input to pbias: k_g^2/RB joins 1/RS.
    set gf [dict get $m gf]
    set gs [dict get $m gs]
    set go [dict get $m go]
    set gm_high [expr {$mn_gm + [dict get $m k_g] * $mp_gm}]
    set go_high [expr {$go + [dict get $m k_d] * $mp_gm}]
    set gi_high [expr {$gs + [dict get $m k_g] ** 2 / $rb}]
    dict set m gm_high $gm_high
    dict set m go_high $go_high
    dict set m gi_high $gi_high
    dict set m a_low [expr {($mn_gm - $gf) / ($go + $gf)}]
    dict set m a_high [expr {($gm_high - $gf) / ($go_high + $gf)}]
    dict set m zt_low [zt_flat [dict get $m a_low] $rf $gs]
    dict set m zt_high [zt_flat [dict get $m a_high] $rf $gi_high]

    # the two-pole form above the corner
    set two [twopole $gm_high $go_high $gi_high $gf \
        [dict get $m c_i] [dict get $m c_o] [dict get $m c_f] [dict get $m g_post]]
    set m [dict merge $m $two]
    return $m
}

# Transimpedance of an inverting gain A with RF across it and RS from its
# input to ground (gs = 1/RS), in ohms, as a magnitude
proc note::zt_flat {a rf gs} {
    return [expr {$rf * $a / (1 + $a + $rf * $gs)}]
}

# Zt(s) = -(gm - gf - s cf) / (d2 s^2 + d1 s + d0), and the loop gain
# T(s) = gm (gf + s cf) / P(s) with P = D - gm (gf + s cf). The
# post-amplifier's Miller conductance gpost is a load on the output node,
# so it is part of P. It is read near the natural frequency and is absent
# at DC, so it enters the s term only, as gpost (ci + cf). The roots of P
# without it are returned beside those with it.
proc note::twopole {gm go gi gf ci co cf gpost} {
    variable pi
    set p2 [expr {$ci * $co + $cf * ($ci + $co)}]
    set p1_bare [expr {$gi * $co + $go * $ci + $gf * ($ci + $co) + $cf * ($gi + $go)}]
    set p1 [expr {$p1_bare + $gpost * ($ci + $cf)}]
    set p0 [expr {$gi * $go + $gf * ($gi + $go)}]
    set d2 $p2
    set d1 [expr {$p1 + $gm * $cf}]
    set d0 [expr {$p0 + $gm * $gf}]
    set poles {}
    foreach b [list $p1 $p1_bare] {
        set disc [expr {$b * $b - 4 * $p2 * $p0}]
        if {$disc < 0} {
            error "the loop gain's poles are complex"
        }
        lappend poles [expr {($b - sqrt($disc)) / (4 * $pi * $p2)}] [expr {($b + sqrt($disc)) / (4 * $pi * $p2)}]
    }
    lassign $poles f1 f2 f1_bare f2_bare
    set wn [expr {sqrt($d0 / $d2)}]
    set zeta [expr {$d1 / (2 * sqrt($d0 * $d2))}]
    return [dict create p2 $p2 p1 $p1 p0 $p0 d2 $d2 d1 $d1 d0 $d0 \
        t0 [expr {$gm * $gf / $p0}] \
        f_pole1 $f1 f_pole2 $f2 f_pole1_no_post $f1_bare f_pole2_no_post $f2_bare \
        f_zero [expr {$gf / $cf / (2 * $pi)}] \
        f_n [expr {$wn / (2 * $pi)}] zeta $zeta]
}

# Peaking in dB of a second-order low-pass with damping zeta, over a
# reference level that is its DC level divided by step (step = 1: its own DC)
proc note::peaking {zeta step} {
    set top 1.0
    if {$zeta < sqrt(0.5)} {
        set top [expr {1 / (2 * $zeta * sqrt(1 - $zeta * $zeta))}]
    }
    return [expr {20 * log10($top * $step)}]
}

# Frequency, over f_n, where that low-pass falls 3 dB under the reference
# level: |h|^2 = 1/(2 step^2) with u = (f/f_n)^2 in (1 - u)^2 + 4 zeta^2 u
proc note::bandwidth_ratio {zeta step} {
    set b [expr {2 - 4 * $zeta * $zeta}]
    set c [expr {1 - 2 * $step * $step}]
    set u [expr {($b + sqrt($b * $b - 4 * $c)) / 2}]
    return [expr {sqrt($u)}]
}

# Effective feedback capacitance at which the two-pole form has damping
# zeta: d1 = a1 + b1 cf and d2 = a2 + b2 cf both follow cf, so
# (a1 + b1 cf)^2 = 4 zeta^2 d0 (a2 + b2 cf) is a quadratic in cf
proc note::cf_for_zeta {zeta gm go gi gf ci co gpost} {
    set a1 [expr {$gi * $co + $go * $ci + $gf * ($ci + $co) + $gpost * $ci}]
    set b1 [expr {$gi + $go + $gm + $gpost}]
    set a2 [expr {$ci * $co}]
    set b2 [expr {$ci + $co}]
    set d0 [expr {$gi * $go + $gf * ($gi + $go + $gm)}]
    set k [expr {4 * $zeta * $zeta * $d0}]
    set qa [expr {$b1 * $b1}]
    set qb [expr {2 * $a1 * $b1 - $k * $b2}]
    set qc [expr {$a1 * $a1 - $k * $a2}]
    set disc [expr {$qb * $qb - 4 * $qa * $qc}]
    if {$disc < 0} {
        error "no feedback capacitance gives a damping of $zeta"
    }
    return [expr {(-$qb + sqrt($disc)) / (2 * $qa)}]
}

# |Zt| at frequency hz from the nodes in, out and the PMOS gate, with RB to
# a quiet pbias: the coupling network in full, RF's body to first order, the
# post-amplifier's input as its capacitance and its Miller conductance,
# taken to grow as the square of the frequency from its value at miller_hz
proc note::zt_at {f m hz} {
    variable pi
    variable miller_hz
    set w [expr {2 * $pi * $hz}]
    set jw [list 0 $w]
    set gf [dict get $m gf]
    set gmn [dict get $m gmn]
    set gmp [dict get $m gmp]
    set cc [dict get $f cc]
    set cgd [dict get $m cp_gd]
    set y_in [list [dict get $m gs] [expr {$w * [dict get $m c_in_raw]}]]
    set g_post [expr {[dict get $m g_post] * ($hz / $miller_hz) ** 2}]
    set y_out [list [expr {[dict get $m go] + $g_post}] [expr {$w * [dict get $m c_out_raw]}]]
    set y_f [list $gf [expr {$w * [dict get $m c_f_raw]}]]
    set y_gp [list [expr {1.0 / [dict get $f rb]}] [expr {$w * [dict get $m c_gp]}]]
    set jcc [list 0 [expr {$w * $cc}]]
    set jcgd [list 0 [expr {$w * $cgd}]]

    # v(gp) = a v(in) + b v(out)
    set a [fit::div $jcc $y_gp]
    set b [fit::div $jcgd $y_gp]
    set one {1 0}
    set m11 [fit::add [fit::add $y_in $y_f] [fit::mul $jcc [fit::sub $one $a]]]
    set m12 [fit::sub [list [expr {-[lindex $y_f 0]}] [expr {-[lindex $y_f 1]}]] [fit::mul $jcc $b]]
    set m21 [fit::sub [fit::add [list $gmn 0] [fit::mul [list $gmp 0] $a]] [fit::add $y_f [fit::mul $jcgd $a]]]
    set m22 [fit::add [fit::add [fit::mul [list $gmp 0] $b] [fit::add $y_out $y_f]] [fit::mul $jcgd [fit::sub $one $b]]]
    set det [fit::sub [fit::mul $m11 $m22] [fit::mul $m12 $m21]]
    return [fit::abs [fit::div $m21 $det]]
}

# Peaking and -3 dB frequency of zt_at over its 10 kHz value, read as the
# ac benches read them: the highest point of a sweep of 100 points a decade
# from 1 kHz to 1 GHz, and the first fall through the level, interpolated
proc note::model_response {f m} {
    set z10k [zt_at $f $m 1e4]
    set level [expr {$z10k / sqrt(2)}]
    set top 0
    set previous {}
    set bandwidth {}
    for {set i 0} {$i <= 600} {incr i} {
        set hz [expr {1e3 * 10 ** ($i / 100.0)}]
        set z [zt_at $f $m $hz]
        set top [expr {max($top, $z)}]
        if {$bandwidth eq "" && $previous ne "" && [lindex $previous 1] >= $level && $z < $level} {
            lassign $previous h0 z0
            set bandwidth [expr {$h0 + ($hz - $h0) * ($z0 - $level) / ($z0 - $z)}]
        }
        set previous [list $hz $z]
    }
    if {$bandwidth eq ""} {
        error "the model does not fall 3 dB under its 10 kHz value by 1 GHz"
    }
    return [dict create model_bandwidth_hz $bandwidth model_peaking_db [expr {20 * log10($top / $z10k)}]]
}

# Derived figures that stand beside the simulated ones
proc note::derive {f n_rf n_rs n_rb} {
    variable pi
    set m [model $f $n_rf $n_rs $n_rb]
    set step [expr {[dict get $m zt_high] / [dict get $m zt_low]}]
    set zeta [dict get $m zeta]
    dict set m step_db [expr {20 * log10($step)}]
    dict set m peaking_own_db [peaking $zeta 1.0]
    dict set m bandwidth_own_hz [expr {[dict get $m f_n] * [bandwidth_ratio $zeta 1.0]}]
    dict set m peaking_10k_db [peaking $zeta $step]
    dict set m bandwidth_10k_hz [expr {[dict get $m f_n] * [bandwidth_ratio $zeta $step]}]
    dict set m zt_2m [zt_at $f $m 2e6]
    dict set m zt_10k_full [zt_at $f $m 1e4]
    set m [dict merge $m [model_response $f $m]]

    # without the MIM, and the effective CF for the flat (Butterworth) response
    set args [list [dict get $m gm_high] [dict get $m go_high] [dict get $m gi_high] [dict get $m gf] \
        [dict get $m c_i] [dict get $m c_o]]
    set bare [twopole {*}$args [dict get $m c_f_parasitic] [dict get $m g_post]]
    dict set m zeta_no_cf [dict get $bare zeta]
    dict set m f_n_no_cf [dict get $bare f_n]
    dict set m peaking_no_cf_db [peaking [dict get $bare zeta] 1.0]
    dict set m c_f_flat [cf_for_zeta [expr {sqrt(0.5)}] {*}$args [dict get $m g_post]]
    dict set m cf_flat [expr {[dict get $m c_f_flat] - [dict get $m c_f_parasitic]}]
    return $m
}

# Trees and runs

# The unit side of CF as drawn in the tia's netlist
proc note::cf_side {text} {
    set sides {}
    foreach line [split $text \n] {
        if {[regexp {^XCF[12] in out sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} $line -> w l]} {
            if {$w ne $l} {
                error "cells/tia.spice: CF unit '$line' is not square"
            }
            lappend sides $w
        }
    }
    if {[llength $sides] != 2 || [lindex $sides 0] ne [lindex $sides 1]} {
        error "cells/tia.spice: expected XCF1 and XCF2 of one size, found '[join $sides]'"
    }
    return [lindex $sides 0]
}

# The tia's netlist with both CF units drawn side by side um square
proc note::set_cf_side {text side} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(XCF[12] in out sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+$} $line -> head]} {
            set line "$head w=$side l=$side"
            incr count
        }
        lappend lines $line
    }
    if {$count != 2} {
        error "cells/tia.spice: found $count of the lines XCF1 and XCF2, not 2"
    }
    return [join $lines \n]
}

# The bias tree's netlist with pbias held to vdd by a large capacitor, so
# that no signal reaches the PMOS gates through it
proc note::hold_pbias {text} {
    if {![regexp -indices -line {^\.subckt bias .*$} $text subckt]} {
        error "cells/bias.spice has no .subckt bias"
    }
    set rest [string range $text [lindex $subckt 1] end]
    if {![regexp -indices -line {^\.ends} $rest ends]} {
        error "cells/bias.spice: .subckt bias has no .ends"
    }
    set at [expr {[lindex $subckt 1] + [lindex $ends 0]}]
    set line "* added by scripts/note.tcl in its copy only: pbias held quiet\nCNOTEPB pbias vdd 10u\n"
    return [string range $text 0 [expr {$at - 1}]]$line[string range $text $at end]
}

proc note::config_text {} {
    return "# Written by scripts/note.tcl: the project's configuration and the bench tia_op\n\
include = \"signoff/vantia.toml\"\n\
name = \"note\"\n\n\
\[\[bench\]\]\n\
name = \"tia_op\"\n\
deck = \"benches/tia_op.sp\"\n"
}

# A copy of the tree's sources in dir, with the configuration
proc note::copy_tree {root dir} {
    file delete -force $dir
    file mkdir $dir
    foreach folder {cells benches scripts model signoff tests} {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    file mkdir [file join $dir build note]
    deck::write [file join $dir build note note.toml] [config_text]
}

# Run one bench at one corner in dir and return the figures of its log
namespace eval note {
    variable runs 0
    variable total 0
}

proc note::simulate {dir config bench corner names} {
    variable runs
    variable total
    incr runs
    say "run $runs of $total: $bench at $corner in [file tail $dir]"
    set here [pwd]
    cd $dir
    set failed [catch {exec signoff sim $config $bench --corner $corner --schematic 2>@1} output]
    cd $here
    set what "$bench at $corner in $dir"
    if {$failed} {
        error "$what: signoff sim failed:\n$output"
    }
    if {![regexp -line {runs in (\S+)$} $output -> folder]} {
        error "$what: signoff names no run folder:\n$output"
    }
    set log [file join $dir $folder $bench $corner run.log]
    return [parse_figures [deck::read $log] $names $what]
}

# Sides run with pbias held: both ends of the sweep and the drawn one
proc note::quiet_sides {sides side} {
    return [list [lindex $sides 0] $side [lindex $sides end]]
}

# Records

proc note::figure_line {label values} {
    set words {}
    dict for {name value} $values {
        lappend words "$name=[format %.6g $value]"
    }
    return "$label: [join $words {, }]"
}

proc note::kilo {value} {
    return [format %.2f [expr {$value / 1e3}]]
}

proc note::main {root} {
    variable corners
    variable sweep_corners
    variable op_names
    variable ac_names
    variable total
    set start [clock milliseconds]
    cd $root

    set tia [deck::read [file join $root cells tia.spice]]
    set n_rf [segments $tia RF]
    set n_rs [segments $tia RS]
    set n_rb [segments $tia RB]
    set side [cf_side $tia]
    set sides {}
    for {set i 26} {$i <= 36} {incr i} {
        lappend sides [format %.1f [expr {$i / 10.0}]]
    }
    set total [expr {2 * [llength $corners] + ([llength $sides] + [llength [quiet_sides $sides $side]]) * [llength $sweep_corners]}]
    say "$total runs: tia_op and ac at [llength $corners] corners, CF sides [lindex $sides 0] to [lindex $sides end] um\
        at [join $sweep_corners { and }], and with pbias held at sides [join [quiet_sides $sides $side] {, }] um"

    set scratch [file join $root build note]
    file mkdir $scratch
    deck::write [file join $scratch note.toml] [config_text]
    set config build/note/note.toml

    # The corners, on the tree as it stands
    set at_corner [dict create]
    foreach corner $corners {
        set op [simulate $root $config tia_op $corner $op_names]
        set ac [simulate $root signoff/vantia.toml ac $corner $ac_names]
        dict set at_corner $corner [list $op $ac [derive $op $n_rf $n_rs $n_rb]]
    }

    # The CF sweep on a copy, whose core at the drawn side must be the tree's
    set tree [file join $scratch cf]
    say "copying the tree to build/note/cf"
    copy_tree $root $tree
    set core [deck::read [file join $root cells tia_core.spice]]
    exec tclsh [file join $tree scripts coregen.tcl]
    if {[deck::read [file join $tree cells tia_core.spice]] ne $core} {
        error "cells/tia_core.spice differs from what scripts/coregen.tcl writes from cells/tia.spice"
    }
    set swept [dict create]
    foreach s $sides {
        deck::write [file join $tree cells tia.spice] [set_cf_side $tia $s]
        exec tclsh [file join $tree scripts coregen.tcl]
        foreach corner $sweep_corners {
            set op [simulate $tree $config tia_op $corner $op_names]
            dict set swept $corner $s [list $op [derive $op $n_rf $n_rs $n_rb]]
        }
    }

    # pbias held quiet, on a second copy, at the ends of the sweep and the drawn side
    set tree [file join $scratch quiet]
    say "copying the tree to build/note/quiet"
    copy_tree $root $tree
    set bias [file join $tree cells bias.spice]
    deck::write $bias [hold_pbias [deck::read $bias]]
    set quiet [dict create]
    foreach s [quiet_sides $sides $side] {
        deck::write [file join $tree cells tia.spice] [set_cf_side $tia $s]
        exec tclsh [file join $tree scripts coregen.tcl]
        foreach corner $sweep_corners {
            set op [simulate $tree $config tia_op $corner $op_names]
            dict set quiet $corner $s [list $op [derive $op $n_rf $n_rs $n_rb]]
        }
    }

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    write_record [file join $root sweeps design_note.txt] $n_rf $n_rs $n_rb $side \
        $at_corner $swept $quiet $seconds
    say [format "%d runs in %.0f s; see sweeps/design_note.txt" $total $seconds]
}

proc note::row {widths cells} {
    set line ""
    foreach width $widths cell $cells {
        append line [format "%-${width}s" $cell]
    }
    return [string trimright $line]
}

proc note::write_record {path n_rf n_rs n_rb side at_corner swept quiet seconds} {
    variable corners
    variable sweep_corners
    variable miller_hz
    variable total
    set out {}
    lappend out "# Generated by scripts/note.tcl (make note); do not edit by hand."
    lappend out "# The figures of doc/design_note.rst. Every run is signoff sim CONFIG BENCH --corner C --schematic,"
    lappend out "# so the core is the schematic one, which carries none of the tia's estimated wire loads."
    lappend out "# tia_op is benches/tia_op.sp, run through build/note/note.toml (signoff/vantia.toml and that bench),"
    lappend out "# ac is the bench of signoff/vantia.toml. cells/tia.spice: RF in $n_rf segments, RS in $n_rs, RB in $n_rb,"
    lappend out "# CF as two MIM units $side um square. Lines 'tia_op' hold what the deck printed, lines 'model' what"
    lappend out "# the script derived from them: names ending _kohm, _mhz, _db are in those units, all others in S, F,"
    lappend out "# ohm, Hz, A and V. The post-amplifier's Miller gains are read at [format %g [expr {$miller_hz / 1e6}]] MHz."

    # Part 1
    lappend out "" "## 1. Transimpedance at the corners, drawn CF"
    set widths {11 8 8 8 9 9 8 10 10 10 8 8 10 10 10}
    lappend out [row $widths {corner gmn gmp go RF RS A_low Zt_low tia_op ac diff A_high Zt_high Zt(2MHz) tia_op}]
    lappend out [row $widths {"" mS mS uS kOhm kOhm "" formula 10k 10k % "" plateau formula 2MHz}]
    foreach corner $corners {
        lassign [dict get $at_corner $corner] op ac m
        set sim [dict get $op zt_10k_kohm]
        lappend out [row $widths [list $corner \
            [format %.4f [expr {[dict get $m gmn] * 1e3}]] \
            [format %.4f [expr {[dict get $m gmp] * 1e3}]] \
            [format %.3f [expr {[dict get $m go] * 1e6}]] \
            [kilo [dict get $op rf]] [kilo [dict get $op rs]] \
            [format %.2f [dict get $m a_low]] \
            [format %.3f [expr {[dict get $m zt_low] / 1e3}]] \
            [format %.3f $sim] \
            [format %.3f [dict get $ac transimpedance_kohm]] \
            [format %+.3f [expr {100 * ([dict get $m zt_low] / 1e3 / $sim - 1)}]] \
            [format %.2f [dict get $m a_high]] \
            [format %.3f [expr {[dict get $m zt_high] / 1e3}]] \
            [format %.3f [expr {[dict get $m zt_2m] / 1e3}]] \
            [format %.3f [dict get $op zt_2m_kohm]]]]
    }
    lappend out "# diff: Zt_low against tia_op at 10 kHz. Zt(2MHz) is the three-node model (in, out, PMOS gate)"
    lappend out "# at 2 MHz with RB to a quiet pbias; Zt_high is its plateau above the coupling corner."

    lappend out "" "## 1b. The loop at the drawn CF, two-pole form"
    set widths {11 7 7 7 7 7 7 7 6 7 7 7 6 8 7 8 8 7 8 6}
    lappend out [row $widths {corner Ci Co C_F CF f1 f2 fz T0 fn zeta zeta fc BW BW BW pk pk pk CF}]
    lappend out [row $widths {"" pF pF fF fF MHz MHz MHz "" MHz "" noCF kHz formula model tia_op formula model tia_op flat}]
    foreach corner $corners {
        lassign [dict get $at_corner $corner] op ac m
        lappend out [row $widths [list $corner \
            [format %.3f [expr {[dict get $m c_i] * 1e12}]] \
            [format %.3f [expr {[dict get $m c_o] * 1e12}]] \
            [format %.1f [expr {[dict get $m c_f] * 1e15}]] \
            [format %.1f [expr {[dict get $op cf] * 1e15}]] \
            [format %.2f [expr {[dict get $m f_pole1] / 1e6}]] \
            [format %.2f [expr {[dict get $m f_pole2] / 1e6}]] \
            [format %.2f [expr {[dict get $m f_zero] / 1e6}]] \
            [format %.1f [dict get $m t0]] \
            [format %.2f [expr {[dict get $m f_n] / 1e6}]] \
            [format %.3f [dict get $m zeta]] \
            [format %.3f [dict get $m zeta_no_cf]] \
            [format %.0f [expr {[dict get $m f_corner] / 1e3}]] \
            [format %.2f [expr {[dict get $m bandwidth_10k_hz] / 1e6}]] \
            [format %.2f [expr {[dict get $m model_bandwidth_hz] / 1e6}]] \
            [format %.2f [dict get $op bandwidth_mhz]] \
            [format %.3f [dict get $m peaking_10k_db]] \
            [format %.3f [dict get $m model_peaking_db]] \
            [format %.3f [dict get $op peaking_db]] \
            [format %.1f [expr {[dict get $m cf_flat] * 1e15}]]]]
    }
    lappend out "# C_F is the effective feedback capacitance (MIM CF, NMOS gate-drain, the PMOS gate-drain through CC,"
    lappend out "# less RF's body share); CF is the MIM alone. f1, f2 are the loop gain's poles, fz its zero 1/(2 pi RF C_F)."
    lappend out "# BW and pk are the -3 dB frequency and the peaking of v(sig_out) over its 10 kHz value; the formula's"
    lappend out "# include the step from Zt_low to Zt_high. model: the three-node model of Zt(2MHz) over frequency, read"
    lappend out "# as the deck reads the simulation. CF flat is the MIM CF at which the formula's zeta is 0.707."
    lappend out "# The ac bench's figures at outp - outn, post-amplifier included:"
    foreach corner $corners {
        lassign [dict get $at_corner $corner] op ac m
        lappend out [figure_line "ac $corner" $ac]
    }

    lappend out "" "## 1c. pbias and ibias against the photocurrent, V per A (tia_op)"
    set widths {15 11 11 11 11}
    lappend out [row $widths {corner pbias pbias ibias tailn/out}]
    lappend out [row $widths {"" 2MHz 10MHz 2MHz 30MHz}]
    foreach corner $corners {
        lassign [dict get $at_corner $corner] op ac m
        lappend out [row $widths [list $corner [format %.1f [dict get $op pbias_2m]] \
            [format %.1f [dict get $op pbias_10m]] [format %.1f [dict get $op ibias_2m]] \
            [format %.3f [dict get $op post_gain_s_re]]]]
    }
    foreach corner $sweep_corners {
        lassign [dict get $quiet $corner $side] op m
        lappend out [row $widths [list "$corner held" [format %.2f [dict get $op pbias_2m]] \
            [format %.2f [dict get $op pbias_10m]] [format %.1f [dict get $op ibias_2m]] \
            [format %.3f [dict get $op post_gain_s_re]]]]
    }
    lappend out "# held: pbias held by 10 uF to vdd (part 3), drawn side. tailn/out is the real part of"
    lappend out "# v(tailn)/v(sig_out), the post-amplifier's tail against its input."

    lappend out "" "### Each corner's figures"
    foreach corner $corners {
        lassign [dict get $at_corner $corner] op ac m
        lappend out [figure_line "tia_op $corner" $op]
        lappend out [figure_line "model $corner" $m]
    }

    # Part 2
    lappend out "" "## 2. CF sweep, both units side um square, on build/note/cf"
    set widths {8 7 7 7 7 9 7 8 9 7 8 8}
    foreach corner $sweep_corners {
        lappend out "" "### $corner"
        lappend out [row $widths {side CF C_F fn zeta BW BW BW pk pk pk pk}]
        lappend out [row $widths {um fF fF MHz "" formula model tia_op formula model tia_op own}]
        dict for {s pair} [dict get $swept $corner] {
            lassign $pair op m
            lappend out [row $widths [list $s \
                [format %.2f [expr {[dict get $op cf] * 1e15}]] \
                [format %.2f [expr {[dict get $m c_f] * 1e15}]] \
                [format %.2f [expr {[dict get $m f_n] / 1e6}]] \
                [format %.3f [dict get $m zeta]] \
                [format %.2f [expr {[dict get $m bandwidth_10k_hz] / 1e6}]] \
                [format %.2f [expr {[dict get $m model_bandwidth_hz] / 1e6}]] \
                [format %.2f [dict get $op bandwidth_mhz]] \
                [format %.3f [dict get $m peaking_10k_db]] \
                [format %.3f [dict get $m model_peaking_db]] \
                [format %.3f [dict get $op peaking_db]] \
                [format %.3f [dict get $m peaking_own_db]]]]
        }
    }
    lappend out "# BW and pk over the 10 kHz value, as in part 1b; own: the two-pole form's peaking over its own plateau."
    lappend out "" "### Each run's figures"
    foreach corner $sweep_corners {
        dict for {s pair} [dict get $swept $corner] {
            lassign $pair op m
            lappend out [figure_line "tia_op $corner side $s" $op]
            lappend out [figure_line "model $corner side $s" $m]
        }
    }

    # Part 3
    lappend out "" "## 3. pbias held by 10 uF to vdd, on build/note/quiet"
    set widths {11 7 10 10 10 9 8 8 8 9 8 8 8}
    lappend out [row $widths {corner side Zt(2MHz) Zt(2MHz) Zt(2MHz) BW BW BW BW pk pk pk pk}]
    lappend out [row $widths {"" um formula quiet tree formula model quiet tree formula model quiet tree}]
    foreach corner $sweep_corners {
        dict for {s pair} [dict get $quiet $corner] {
            lassign $pair op m
            if {[dict exists $swept $corner $s]} {
                set tree [lindex [dict get $swept $corner $s] 0]
            } else {
                set tree [lindex [dict get $at_corner $corner] 0]
            }
            lappend out [row $widths [list $corner $s \
                [format %.3f [expr {[dict get $m zt_2m] / 1e3}]] \
                [format %.3f [dict get $op zt_2m_kohm]] \
                [format %.3f [dict get $tree zt_2m_kohm]] \
                [format %.2f [expr {[dict get $m bandwidth_10k_hz] / 1e6}]] \
                [format %.2f [expr {[dict get $m model_bandwidth_hz] / 1e6}]] \
                [format %.2f [dict get $op bandwidth_mhz]] \
                [format %.2f [dict get $tree bandwidth_mhz]] \
                [format %.3f [dict get $m peaking_10k_db]] \
                [format %.3f [dict get $m model_peaking_db]] \
                [format %.3f [dict get $op peaking_db]] \
                [format %.3f [dict get $tree peaking_db]]]]
        }
    }
    lappend out "# tree: the same side on the tree (part 1 at the drawn side, part 2 at the others)."
    foreach corner $sweep_corners {
        dict for {s pair} [dict get $quiet $corner] {
            lassign $pair op m
            lappend out [figure_line "tia_op $corner side $s quiet" $op]
            lappend out [figure_line "model $corner side $s quiet" $m]
        }
    }

    lappend out "" [format "# %d runs in %.0f s of wall time" $total $seconds]
    deck::write $path [join $out \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {note::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "note: $message"
        exit 1
    }
}
