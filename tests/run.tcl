# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases]
set passed 0
set failed 0

# make a scratch folder for the files that the tests write
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary vantia_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name body} {
    global passed failed
    if {[catch {apply [list {} "global root cases scratch\n$body"]} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "PASS $name"
    }
    flush stdout
}

proc expect_equal {got want} {
    if {$got ne $want} {
        error "got '$got', expected '$want'"
    }
}

proc expect_near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        error "got $got, expected $want within $tolerance"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Fresh folder under the scratch folder
proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Run a deck from tests/cases in a fresh folder, where it writes its files
proc simulate_case {deck name} {
    global cases
    set dir [folder $name]
    file copy [file join $cases .spiceinit] $dir
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file join $cases $deck] > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    return $dir
}

# Write rows the way wrdata does, under a header of names
proc write_table {path names rows} {
    set handle [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    puts $handle $line
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " % .8e" $value]
        }
        puts $handle $line
    }
    close $handle
}

# Run a post script on a folder, returning exit code, stdout and stderr
proc post {script dir {arguments {}}} {
    global env scratch
    set env(SIGNOFF_DIR) $dir
    set errors [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec tclsh $script {*}$arguments 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $output"
        }
        set code [lindex $status 2]
    }
    unset env(SIGNOFF_DIR)
    set handle [open $errors r]
    set message [string trim [read $handle]]
    close $handle
    return [list $code $output $message]
}

# Check that a post script fails with a message
proc expect_failure {script dir pattern {arguments {}}} {
    lassign [post $script $dir $arguments] code output message
    if {$code == 0} {
        error "$script $arguments passed on $dir and printed '$output'"
    }
    if {![string match $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

foreach file [lsort [glob [file join $root tests test_*.tcl]]] {
    puts "-- [file tail $file]"
    if {[catch {source $file} message]} {
        incr failed
        puts "FAIL [file tail $file]: $message"
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
