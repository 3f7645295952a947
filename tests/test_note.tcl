# Design note figures

source [file join $root scripts note.tcl]
set note::progress ""

proc note_case_text {} {
    global cases
    set handle [open [file join $cases note_tia_op.log]]
    set text [read $handle]
    close $handle
    return $text
}

proc note_case_figures {} {
    return [note::parse_figures [note_case_text] $note::op_names "case"]
}

# |Zt| of the two-node circuit solved by its node equations: 1 A into in,
# Yi from in to ground, Yo from out to ground, Yf from in to out, gm from in
# into out
proc two_node {gm go gi gf ci co cf hz} {
    set w [expr {2 * acos(-1) * $hz}]
    set yi [list $gi [expr {$w * $ci}]]
    set yo [list $go [expr {$w * $co}]]
    set yf [list $gf [expr {$w * $cf}]]
    set m11 [fit::add $yi $yf]
    set m12 [list [expr {-[lindex $yf 0]}] [expr {-[lindex $yf 1]}]]
    set m21 [fit::sub [list $gm 0] $yf]
    set m22 [fit::add $yo $yf]
    set det [fit::sub [fit::mul $m11 $m22] [fit::mul $m12 $m21]]
    return [fit::abs [fit::div $m21 $det]]
}

case "note: reads the figures that tia_op prints and skips ngspice's own lines" {
    set f [note_case_figures]
    expect_equal [dict size $f] [llength $note::op_names]
    expect_near [dict get $f mn_gm] 0.00136067 1e-12
    expect_near [dict get $f post_gain_d_re] -0.927042 1e-9
    expect_near [dict get $f rf] 91439.8 1e-6
}

case "note: a missing figure fails" {
    set text [regsub -line {^rb = .*$} [note_case_text] {}]
    expect_error {note::parse_figures $text $note::op_names "case"} "case: no figure for rb"
}

case "note: a figure that is not a number fails" {
    set text [regsub -line {^zt_2m_kohm = .*$} [note_case_text] {zt_2m_kohm = nan}]
    expect_error {note::parse_figures $text $note::op_names "case"} "case: zt_2m_kohm = 'nan' is not a number"
}

case "note: a figure printed twice fails" {
    set text "[note_case_text]\ncf = 3e-14\n"
    expect_error {note::parse_figures $text $note::op_names "case"} "case: cf is printed twice"
}

case "note: ladder coefficients of one segment and of a long chain" {
    expect_near [note::ladder_between 1] 0 1e-12
    expect_near [note::ladder_grounded 1] 0.5 1e-12
    expect_near [note::ladder_between 4] [expr {15.0 / 96}] 1e-12
    expect_near [note::ladder_between 1000] [expr {1.0 / 6}] 1e-6
    expect_near [note::ladder_grounded 1000] [expr {1.0 / 3}] 1e-3
}

case "note: the finite-gain formula is the node equations' DC solution" {
    set gm 1.4e-3
    set go 25e-6
    set gf [expr {1 / 103e3}]
    set gs [expr {1 / 490e3}]
    set a [expr {($gm - $gf) / ($go + $gf)}]
    expect_near [note::zt_flat $a 103e3 $gs] [two_node $gm $go $gs $gf 0 0 0 1] 1e-6
}

case "note: the two-pole coefficients give the node equations' response" {
    lassign {2.3e-3 27e-6 5e-6 9.7e-6 1.37e-12 0.42e-12 52e-15} gm go gi gf ci co cf
    set two [note::twopole $gm $go $gi $gf $ci $co $cf 0]
    foreach hz {1e4 3e6 3e7 1e8} {
        set s [expr {2 * acos(-1) * $hz}]
        set num [fit::abs [list [expr {$gm - $gf}] [expr {-$s * $cf}]]]
        set den [fit::abs [list [expr {[dict get $two d0] - [dict get $two d2] * $s * $s}] [expr {[dict get $two d1] * $s}]]]
        set want [two_node $gm $go $gi $gf $ci $co $cf $hz]
        expect_near [expr {$num / $den / $want}] 1 1e-9
    }
    # the loop gain's DC value and zero
    expect_near [dict get $two t0] [expr {$gm * $gf / ($gi * $go + $gf * ($gi + $go))}] 1e-9
    expect_near [dict get $two f_zero] [expr {1 / (2 * acos(-1) * $cf / $gf)}] 1e-3
}

case "note: the loop's poles are the roots of P, with and without the post-amplifier's conductance" {
    lassign {2.3e-3 27e-6 5e-6 9.7e-6 1.37e-12 0.42e-12 52e-15 6.3e-6} gm go gi gf ci co cf gpost
    set two [note::twopole $gm $go $gi $gf $ci $co $cf $gpost]
    set p2 [expr {$ci * $co + $cf * ($ci + $co)}]
    set p0 [expr {$gi * $go + $gf * ($gi + $go)}]
    set bare [expr {$gi * $co + $go * $ci + $gf * ($ci + $co) + $cf * ($gi + $go)}]
    foreach {suffix p1} [list "" [expr {$bare + $gpost * ($ci + $cf)}] _no_post $bare] {
        foreach pole {f_pole1 f_pole2} {
            set s [expr {-2 * acos(-1) * [dict get $two $pole$suffix]}]
            expect_near [expr {($p2 * $s * $s + $p1 * $s + $p0) / $p0}] 0 1e-9
        }
    }
    # the conductance spreads the poles apart
    expect_equal [expr {[dict get $two f_pole1] < [dict get $two f_pole1_no_post]}] 1
    expect_equal [expr {[dict get $two f_pole2] > [dict get $two f_pole2_no_post]}] 1
}

case "note: peaking and bandwidth of a second-order low-pass" {
    expect_near [note::peaking [expr {sqrt(0.5)}] 1] 0 1e-9
    expect_near [note::peaking 0.5 1] [expr {20 * log10(1 / sqrt(0.75))}] 1e-9
    expect_near [note::peaking 1 1.01] [expr {20 * log10(1.01)}] 1e-9
    expect_near [note::bandwidth_ratio [expr {sqrt(0.5)}] 1] 1 1e-9
    expect_near [note::bandwidth_ratio 0.5 1] [expr {sqrt(0.5 + sqrt(1.25))}] 1e-9
    # a higher plateau over the reference level moves the -3 dB point out
    set zeta 0.8
    set ratio [note::bandwidth_ratio $zeta 1.01]
    set u [expr {$ratio * $ratio}]
    expect_near [expr {1.01 / sqrt((1 - $u) ** 2 + 4 * $zeta * $zeta * $u)}] [expr {sqrt(0.5)}] 1e-9
}

case "note: the feedback capacitance for a damping gives that damping" {
    lassign {2.3e-3 27e-6 5e-6 9.7e-6 1.37e-12 0.42e-12 6e-6} gm go gi gf ci co gpost
    set cf [note::cf_for_zeta 0.75 $gm $go $gi $gf $ci $co $gpost]
    expect_near [dict get [note::twopole $gm $go $gi $gf $ci $co $cf $gpost] zeta] 0.75 1e-9
}

case "note: the model of a kept run" {
    set m [note::derive [note_case_figures] 4 8 4]
    # 10 kHz: the formula, and the three-node model with RB, against the deck's 88.5738 kOhm
    expect_near [expr {[dict get $m zt_low] / 88573.8}] 1 2e-4
    expect_near [expr {[dict get $m zt_10k_full] / [dict get $m zt_low]}] 1 2e-4
    # above the corner CC is a short: zt_at well above the corner, its
    # capacitances aside, comes near the plateau
    expect_near [expr {[dict get $m zt_2m] / [dict get $m zt_high]}] 1 3e-3
    expect_near [dict get $m zeta] 0.6993 1e-3
    expect_near [expr {[dict get $m model_bandwidth_hz] / 1e6}] 31.32 0.05
}

case "note: CF units are read and redrawn in the tia's netlist" {
    set text "* tia\nXCF1 in out sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02\nXCF2 in out sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02\n.ends\n"
    expect_equal [note::cf_side $text] 3.02
    set redrawn [note::set_cf_side $text 2.6]
    expect_equal [note::cf_side $redrawn] 2.6
    expect_equal [string length [regsub -all {2\.6} $redrawn {3.02}]] [string length $text]
    expect_error {note::set_cf_side [regsub {XCF2[^\n]*\n} $text {}] 2.6} "*found 1 of the lines XCF1 and XCF2*"
    expect_error {note::cf_side [regsub {w=3.02 l=3.02\n.ends} $text "w=3.1 l=3.1\n.ends"]} "*one size*"
}

case "note: pbias is held inside the bias cell only" {
    set text ".subckt other a b\nR1 a b 1\n.ends\n.subckt bias ibias pbias vdd vss\nM1 x\n.ends\n"
    set held [note::hold_pbias $text]
    expect_equal [regexp -line {^M1 x\n\* added[^\n]*\nCNOTEPB pbias vdd 10u\n\.ends$} $held] 1
    expect_equal [regexp -all -line {^CNOTEPB} $held] 1
    expect_error {note::hold_pbias ".subckt other a\n.ends\n"} "*no .subckt bias"
}
