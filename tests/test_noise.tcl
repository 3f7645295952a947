# Noise peak

source [file join $root scripts measure.tcl]
set measure::progress ""

# Rising density with a bump at 12 MHz
proc spectrum {scale top} {
    set rows {}
    for {set i 0} {$i <= 190} {incr i} {
        set frequency [expr {1e6 + $i * 0.1e6}]
        set density [expr {$scale * (1e-12 + 0.01e-12 * $i)}]
        if {abs($frequency - 12e6) < 1} {
            set density [expr {$scale * 5e-12}]
        }
        lappend rows [list $frequency $density]
    }
    if {$top > 20e6} {
        lappend rows [list $top [expr {$scale * 9e-12}]]
    }
    return $rows
}

case "noise: bump inside the band" {
    lassign [measure::noise_peak [spectrum 1 0] 1e6 20e6] frequency density
    expect_near $frequency 12e6 1
    expect_near $density 5e-12 1e-18
}

case "noise: twice the density reads twice" {
    lassign [measure::noise_peak [spectrum 2 0] 1e6 20e6] frequency density
    expect_near $density 10e-12 1e-18
}

case "noise: a point past 20 MHz is not read" {
    lassign [measure::noise_peak [spectrum 1 25e6] 1e6 20e6] frequency density
    expect_near $density 5e-12 1e-18
}

case "noise: sweep short of 20 MHz fails" {
    expect_error {measure::noise_peak [lrange [spectrum 1 0] 0 end-1] 1e6 20e6} "*ends at 1.99e+07 Hz*"
}

case "noise: sweep from above 1 MHz fails" {
    expect_error {measure::noise_peak [lrange [spectrum 1 0] 1 end] 1e6 20e6} "*starts at 1.1e+06 Hz*"
}

case "noise: zero density fails" {
    set rows [spectrum 1 0]
    lset rows 50 1 0.0
    expect_error {measure::noise_peak $rows 1e6 20e6} "*noise density 0*"
}

case "noise: ngspice resistor reads 4kT/R" {
    set dir [simulate_case noise_resistor.cir noise_resistor]
    set rows [measure::read_table [file join $dir noise.txt] {frequency inoise_spectrum} 191]
    lassign [measure::noise_peak $rows 1e6 20e6] frequency density
    set kt [expr {1.380649e-23 * 300.15}]
    expect_near $density [expr {sqrt(4 * $kt / 1e3)}] 0.01e-12
}

case "noise: ngspice decade sweep stops short and fails" {
    set dir [simulate_case noise_decade.cir noise_decade]
    set rows [measure::read_table [file join $dir noise.txt] {frequency inoise_spectrum} 2]
    expect_error {measure::noise_peak $rows 1e6 20e6} "*ends at 1.99526e+07 Hz*"
}

foreach kind {empty garbled} pattern {"is empty" "line * is not a number"} {
    case "noise: $kind spectrum fails" [string map [list KIND $kind PATTERN $pattern] {
        set dir [folder noise_KIND]
        file copy [file join $cases KIND noise.txt] $dir
        expect_error {measure::read_table [file join $dir noise.txt] {frequency inoise_spectrum} 191} "*PATTERN*"
    }]
}

case "noise.tcl: no run folder fails" {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        catch {unset env($name)}
    }
    if {![catch {exec tclsh [file join $root scripts noise.tcl]} message]} {
        error "noise.tcl passed without a run folder"
    }
    expect_equal [string match "*SIGNOFF_HEADER is not set*" $message] 1
}
