# Plot readers and eye folding

source [file join $root scripts plots.tcl]
set plots::progress ""
set measure::progress ""

# Waveform holding one level a bit from t0, with 1 ns edges between bits
proc held {levels t0 ui} {
    set rows [list [list 0 0] [list $t0 0]]
    set k 0
    foreach level $levels {
        set start [expr {$t0 + $k * $ui}]
        lappend rows [list [expr {$start + 1e-9}] $level] [list [expr {$start + $ui}] $level]
        incr k
    }
    return $rows
}

# Transimpedance

case "plots: RC response reads R flat and R/sqrt(2) at its pole" {
    set dir [simulate_case plots_rc.cir plots_rc]
    set rows [plots::read_response [file join $dir ac.txt] 1e4 1e9]
    expect_equal [llength $rows] 251
    expect_near [lindex $rows 0 0] 1e4 1e-3
    expect_near [lindex $rows end 0] 1e9 1
    expect_near [lindex $rows 0 1] 99995.0 1.0
    expect_near [measure::interpolate $rows 1 1e6] [expr {1e5 / sqrt(2)}] 20
    expect_near [lindex $rows end 1] 100.0 0.1
}

case "plots: hand-written model table reads its magnitudes" {
    set dir [folder plots_model]
    file copy [file join $cases plots_model_ac.txt] [file join $dir model_ac.txt]
    set rows [plots::read_response [plots::model_table $dir] 1e4 1e9]
    expect_equal [lmap row $rows {lindex $row 0}] {10000.0 1000000.0 20000000.0 1000000000.0}
    expect_equal [lmap row $rows {format %.6g [lindex $row 1]}] {130000 100000 5000 20}
}

case "plots: model run without model_ac.txt fails" {
    set dir [folder plots_no_model]
    expect_error {plots::model_table $dir} "*left no*model_ac.txt"
}

case "plots: response with one vdiff column fails" {
    set path [file join [folder plots_real] ac.txt]
    write_table $path {frequency vdiff} {{1e4 2e5} {1e9 20}}
    expect_error {plots::read_response $path 1e4 1e9} "*header 'frequency vdiff' is not 'frequency vdiff vdiff'"
}

case "plots: response that ends at 100 MHz fails" {
    set path [file join [folder plots_short] ac.txt]
    write_table $path {frequency vdiff vdiff} {{1e4 2e5 0} {1e6 2e5 -1e3} {1e8 1e3 -5e3}}
    expect_error {plots::read_response $path 1e4 1e9} "*ends at 1e+08, below 1e+09"
}

case "plots: response that starts at 100 kHz fails" {
    set path [file join [folder plots_late] ac.txt]
    write_table $path {frequency vdiff vdiff} {{1e5 2e5 0} {1e9 20 0}}
    expect_error {plots::read_response $path 1e4 1e9} "*starts at 100000, above 10000"
}

case "plots: garbled response fails" {
    expect_error {plots::read_response [file join $cases plots_garbled_ac.txt] 1e4 1e9} "*line 3: 'nan' is not a number"
}

case "plots: empty response fails" {
    set path [file join [folder plots_empty] ac.txt]
    close [open $path w]
    expect_error {plots::read_response $path 1e4 1e9} "*is empty"
}

# Noise

case "plots: resistor spectrum reads 4kT/R at every point" {
    set dir [simulate_case plots_noise.cir plots_noise]
    set rows [plots::read_spectrum [file join $dir noise_spectrum.txt] 1e4 1e8]
    expect_equal [llength $rows] 201
    set kt [expr {1.380649e-23 * 300.15}]
    foreach row $rows {
        expect_near [lindex $row 1] [expr {sqrt(4 * $kt / 1e3)}] 0.01e-12
    }
}

case "plots: spectrum from 1 MHz fails" {
    set dir [simulate_case noise_decade.cir plots_noise_decade]
    expect_error {plots::read_spectrum [file join $dir noise.txt] 1e4 1e8} "*starts at 1e+06, above 10000"
}

# Trim

proc trim_rows {count} {
    set rows {}
    for {set code 0} {$code < $count} {incr code} {
        lappend rows [list $code [expr {($code - 16) * 0.9e-3}]]
    }
    return $rows
}

case "plots: trim sweep reads 32 codes in order" {
    set path [file join [folder plots_trim] trim_sweep.txt]
    write_table $path {code vdiff} [trim_rows 32]
    set rows [plots::read_trim $path 32]
    expect_equal [llength $rows] 32
    expect_near [lindex $rows 0 1] -14.4e-3 1e-12
    expect_near [lindex $rows 16 1] 0 1e-12
    expect_near [lindex $rows 31 1] 13.5e-3 1e-12
}

case "plots: trim sweep with 31 codes fails" {
    set path [file join [folder plots_trim_short] trim_sweep.txt]
    write_table $path {code vdiff} [trim_rows 31]
    expect_error {plots::read_trim $path 32} "*holds 31 rows, fewer than 32"
}

case "plots: trim sweep with 33 codes fails" {
    set path [file join [folder plots_trim_long] trim_sweep.txt]
    write_table $path {code vdiff} [trim_rows 33]
    expect_error {plots::read_trim $path 32} "*holds 33 codes, not 32"
}

case "plots: trim sweep with two codes swapped fails" {
    set rows [trim_rows 32]
    set third [lindex $rows 3]
    lset rows 3 [lindex $rows 4]
    lset rows 4 $third
    set path [file join [folder plots_trim_swapped] trim_sweep.txt]
    write_table $path {code vdiff} $rows
    expect_error {plots::read_trim $path 32} "*row 4 holds code 4, not 3"
}

case "plots: trim sweep with a code never solved fails" {
    set rows [trim_rows 32]
    lset rows 7 1 1e31
    set path [file join [folder plots_trim_unsolved] trim_sweep.txt]
    write_table $path {code vdiff} $rows
    expect_error {plots::read_trim $path 32} "*line 9: '*' is not a number"
}

# Eye

case "plots: eye traces hold bits k and k + 1 at their UI centres" {
    set bits [prbs::sequence 20]
    set levels {}
    set k 0
    foreach bit $bits {
        lappend levels [expr {$bit * 0.2 + $k * 1e-3}]
        incr k
    }
    set traces [plots::fold_eye [held $levels 1e-6 40e-9] 1e-6 40e-9 20 0.5e-9]
    expect_equal [llength $traces] 19
    set k 0
    foreach trace $traces {
        expect_equal [llength $trace] 161
        expect_near [lindex $trace 0 0] 0 1e-15
        expect_near [lindex $trace end 0] 80e-9 1e-15
        expect_near [lindex $trace 40 1] [lindex $levels $k] 1e-9
        expect_near [lindex $trace 120 1] [lindex $levels [expr {$k + 1}]] 1e-9
        incr k
    }
}

case "plots: eye of a waveform that stops a bit early fails" {
    set rows [held [lrepeat 20 0.2] 1e-6 40e-9]
    expect_error {plots::fold_eye [lrange $rows 0 end-1] 1e-6 40e-9 20 0.5e-9} "*before the last bit ends*"
}

case "plots: eye step that does not divide two UI fails" {
    set rows [held [lrepeat 20 0.2] 1e-6 40e-9]
    expect_error {plots::fold_eye $rows 1e-6 40e-9 20 0.3e-9} "*does not divide*"
}
