# Model fit

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]

    # Largest relative error of a fitted response against the simulation
    variable tolerance 0.10

    # Parameters of one TIA that the linear fit returns, in its order
    variable tia_names {gin cin gf cf cc grb cgp cgd gmn gmp go co}
}

# Complex numbers as {re im}

proc fit::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc fit::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc fit::mul {a b} {
    return [measure::complex_multiply $a $b]
}

proc fit::div {a b} {
    return [measure::complex_divide $a $b]
}

proc fit::abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Admittance g + j w c
proc fit::admittance {omega g c} {
    return [list $g [expr {$omega * $c}]]
}

# Least squares

# Solve min |A x - b| for a few unknowns by modified Gram-Schmidt. Each
# column is scaled to unit norm first, because conductances and
# capacitances differ by twelve decades, and the normal equations would
# square a condition number that is already large.
proc fit::lstsq {rows rhs} {
    set count [llength [lindex $rows 0]]
    set size [llength $rows]
    if {$size < $count} {
        error "$size equations for $count unknowns"
    }

    # columns, scaled
    set columns {}
    set scale {}
    for {set j 0} {$j < $count} {incr j} {
        set column [lmap row $rows {lindex $row $j}]
        set norm [fit::norm $column]
        if {$norm == 0} {
            error "unknown $j appears in no equation"
        }
        lappend scale $norm
        lappend columns [lmap value $column {expr {$value / $norm}}]
    }

    # orthogonalise, keeping R
    set r [lrepeat $count [lrepeat $count 0.0]]
    for {set j 0} {$j < $count} {incr j} {
        set v [lindex $columns $j]
        for {set i 0} {$i < $j} {incr i} {
            set q [lindex $columns $i]
            set dot [fit::dot $q $v]
            lset r $i $j $dot
            set v [lmap a $v b $q {expr {$a - $dot * $b}}]
        }
        set norm [fit::norm $v]
        if {$norm < 1e-13} {
            error "unknown $j cannot be told apart from the others"
        }
        lset r $j $j $norm
        lset columns $j [lmap a $v {expr {$a / $norm}}]
    }

    # back-substitute R x = Q' b
    set qb [lmap q $columns {fit::dot $q $rhs}]
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $qb $i]
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $r $i $k] * [lindex $solution $k]}]
        }
        lset solution $i [expr {$sum / [lindex $r $i $i]}]
    }
    return [lmap value $solution factor $scale {expr {$value / $factor}}]
}

proc fit::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc fit::norm {a} {
    return [expr {sqrt([fit::dot $a $a])}]
}

# Gaussian elimination with partial pivoting on an augmented matrix, real
# or complex ({re im} entries when complex is 1)
proc fit::gauss {matrix count complex} {
    set magnitude [expr {$complex ? "fit::abs" : "::tcl::mathfunc::abs"}]
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {[$magnitude [lindex $matrix $row $column]] > [$magnitude [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[$magnitude [lindex $matrix $pivot $column]] < 1e-300} {
            error "singular system at unknown $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row 0} {$row < $count} {incr row} {
            if {$row == $column} continue
            set entry [lindex $matrix $row $column]
            set factor [expr {$complex ? [fit::div $entry $head] : $entry / $head}]
            for {set k $column} {$k <= $count} {incr k} {
                set value [lindex $matrix $row $k]
                set step [lindex $matrix $column $k]
                if {$complex} {
                    lset matrix $row $k [fit::sub $value [fit::mul $factor $step]]
                } else {
                    lset matrix $row $k [expr {$value - $factor * $step}]
                }
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $count} {incr row} {
        set value [lindex $matrix $row $count]
        set head [lindex $matrix $row $row]
        lappend solution [expr {$complex ? [fit::div $value $head] : $value / $head}]
    }
    return $solution
}

# Add one complex equation, sum of coefficient times unknown, as two real
# rows divided by weight
proc fit::equation {rowsName rhsName terms lhs weight} {
    upvar 1 $rowsName rows $rhsName rhs
    set real {}
    set imaginary {}
    foreach term $terms {
        lappend real [expr {[lindex $term 0] / $weight}]
        lappend imaginary [expr {[lindex $term 1] / $weight}]
    }
    lappend rows $real $imaginary
    lappend rhs [expr {[lindex $lhs 0] / $weight}] [expr {[lindex $lhs 1] / $weight}]
}

# Coefficient of an unknown capacitance, j w v
proc fit::times_jwc {omega v} {
    return [list [expr {-$omega * [lindex $v 1]}] [expr {$omega * [lindex $v 0]}]]
}

# TIA

# RF as two halves with its body capacitance cm at the middle, as a two-port
# {y11 y12} between input and output (y22 = y11, y21 = y12)
proc fit::ladder {omega gf cm} {
    set half [list [expr {2.0 * $gf}] 0]
    set middle [fit::add [fit::mul {2 0} $half] [list 0 [expr {$omega * $cm}]]]
    set through [fit::div [fit::mul $half $half] $middle]
    return [list [fit::sub $half $through] [fit::sub {0 0} $through]]
}

# Admittance of cx in series with gx
proc fit::series {omega cx gx} {
    set capacitor [list 0 [expr {$omega * $cx}]]
    return [fit::div [fit::mul $capacitor [list $gx 0]] [fit::add $capacitor [list $gx 0]]]
}

# Fit one TIA's three node equations at once from AC runs with a current
# into its input, into its PMOS gate and into its output. Each point is
# {frequency into_input into_gate into_output vin vgate vout}, all complex
# but the frequency. The output drive tells the input and feedback
# admittances apart, which the input drive alone barely does, because vout
# follows vin by the inverter's gain over most of the band. The gate drive
# sets the scale of the gate node's admittances, which the other two drives
# leave free: without it the gate equation has no source term.
#
# RF's body capacitance makes the feedback a distributed line, which a
# lumped RF and CF cannot follow past about 20 MHz, and the post-amplifier's
# degenerated input acts as a capacitance in series with a conductance. The
# three elements that these add (cm at RF's middle, cx through gx) enter
# the node equations nonlinearly, so they are searched by a simplex, each
# step a linear fit of the twelve others. The admittances that shape the
# closed loop are then refined on the node voltages themselves.
proc fit::tia {points extra} {
    variable tia_names
    if {[llength $points] < 6} {
        error "[llength $points] frequency points are too few for a TIA fit"
    }
    set linear [dict create gf 0.0 cm 0.0 cx 0.0 gx 0.0]
    lassign [fit::tia_linear $points $linear] values
    dict set linear gf [lindex $values 2]

    # search the three on the linear fit of the rest
    set cost [list apply {{points extra linear x} {
        lassign $x cm cx gx
        dict set linear cm [expr {exp($cm)}]
        dict set linear cx [expr {exp($cx)}]
        dict set linear gx [expr {exp($gx)}]
        return [fit::closed_loop_error [fit::tia_complete $points $linear 1] $points $extra]
    }} $points $extra $linear]
    lassign [fit::simplex $cost [list [expr {log(2e-14)}] [expr {log(1e-13)}] [expr {log(3e-5)}]] 150] x
    lassign $x cm cx gx
    dict set linear cm [expr {exp($cm)}]
    dict set linear cx [expr {exp($cx)}]
    dict set linear gx [expr {exp($gx)}]
    set result [fit::tia_complete $points $linear 2]
    return [fit::refine $result $points $extra {cm cx gx cf co go gmp}]
}

# The linear fit for given cm, cx and gx, with RF's ladder correction taken
# again at the conductance that each round returns
proc fit::tia_complete {points extras rounds} {
    variable tia_names
    for {set round 0} {$round < $rounds} {incr round} {
        lassign [fit::tia_linear $points $extras] values
        dict set extras gf [lindex $values 2]
    }
    set result [dict create cm [dict get $extras cm] cx [dict get $extras cx] gx [dict get $extras gx]]
    foreach name $tia_names value $values {
        dict set result $name $value
    }
    return $result
}

# RMS relative error of vout against the bench's drive, a unit current into
# the input, the gate or the output with the photodiode's capacitance extra
# on the input. The points driven at the gate or the output count a tenth as
# much as those driven at the input, whose response the model is for.
proc fit::closed_loop_error {parameters points extra} {
    set sum 0.0
    foreach point $points {
        lassign [fit::point_error $parameters $point $extra] error drive
        set weight [expr {$drive eq "input" ? 1.0 : 0.1}]
        set sum [expr {$sum + $weight * $error * $error}]
    }
    return [expr {sqrt($sum / [llength $points])}]
}

# Which node a point drives: input, gate or output
proc fit::drive {point} {
    lassign $point frequency into_input into_gate into_output
    if {[fit::abs $into_output] > 0} {
        return output
    }
    if {[fit::abs $into_gate] > 0} {
        return gate
    }
    return input
}

# Relative error of vout at one point against the bench's drive, and the
# node that the point drives
proc fit::point_error {parameters point extra} {
    lassign $point frequency into_input into_gate into_output vin vgate vout
    set drive [fit::drive $point]
    set solved [fit::tia_solve $parameters $frequency [expr {$drive eq "input"}] \
        [expr {$drive eq "output"}] $extra [expr {$drive eq "gate"}]]
    return [list [expr {[fit::abs [fit::sub [lindex $solved 2] $vout]] / [fit::abs $vout]}] $drive]
}

# Nelder-Mead on the logarithms of the named parameters, on the closed-loop
# error. A parameter that the linear fit left at zero or below starts small.
proc fit::refine {parameters points extra names} {
    set start {}
    foreach name $names {
        set value [dict get $parameters $name]
        if {$value <= 0} {
            set value [expr {[string index $name 0] eq "g" ? 1e-7 : 1e-16}]
        }
        lappend start [expr {log($value)}]
    }
    set cost [list apply {{parameters points extra names x} {
        foreach name $names value $x {
            dict set parameters $name [expr {exp($value)}]
        }
        return [fit::closed_loop_error $parameters $points $extra]
    }} $parameters $points $extra $names]
    lassign [fit::simplex $cost $start 400] best
    foreach name $names value $best {
        dict set parameters $name [expr {exp($value)}]
    }
    return $parameters
}

# Nelder-Mead from start, with steps of 0.2 (20 % on a log scale), until
# the costs agree within 1e-4 or for at most the given number of
# iterations. Returns {x cost}.
proc fit::simplex {cost start iterations} {
    set size [llength $start]
    set simplex [list [list [{*}$cost $start] $start]]
    for {set index 0} {$index < $size} {incr index} {
        set x $start
        lset x $index [expr {[lindex $x $index] + 0.2}]
        lappend simplex [list [{*}$cost $x] $x]
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set simplex [lsort -real -index 0 $simplex]
        if {[lindex $simplex end 0] - [lindex $simplex 0 0] < 1e-4 * [lindex $simplex 0 0] + 1e-9} break
        lassign [lindex $simplex end] worst_cost worst
        set centre [lrepeat $size 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centre [lmap c $centre v [lindex $vertex 1] {expr {$c + $v / $size}}]
        }
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set reflected_cost [{*}$cost $reflected]
        if {$reflected_cost < [lindex $simplex 0 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset simplex end [list $expanded_cost $expanded]
            } else {
                lset simplex end [list $reflected_cost $reflected]
            }
        } elseif {$reflected_cost < [lindex $simplex end-1 0]} {
            lset simplex end [list $reflected_cost $reflected]
        } else {
            set contracted [lmap c $centre w $worst {expr {($c + $w) / 2}}]
            set contracted_cost [{*}$cost $contracted]
            if {$contracted_cost < $worst_cost} {
                lset simplex end [list $contracted_cost $contracted]
            } else {
                # shrink towards the best
                set best [lindex $simplex 0 1]
                set shrunk [list [lindex $simplex 0]]
                foreach vertex [lrange $simplex 1 end] {
                    set x [lmap b $best v [lindex $vertex 1] {expr {($b + $v) / 2}}]
                    lappend shrunk [list [{*}$cost $x] $x]
                }
                set simplex $shrunk
            }
        }
    }
    set simplex [lsort -real -index 0 $simplex]
    return [list [lindex $simplex 0 1] [lindex $simplex 0 0]]
}

# One linear fit of the TIA's unknowns, with RF's ladder correction (for
# the last conductance gf and middle capacitance cm) and the load's series
# RC (cx through gx) moved to the known side. Returns {values residual}.
proc fit::tia_linear {points extras} {
    variable pi
    variable tia_names
    set zero {0 0}
    set gf_ladder [dict get $extras gf]
    set cm [dict get $extras cm]
    set cx [dict get $extras cx]
    set gx [dict get $extras gx]

    # Weigh each equation by its largest term, from a first unweighted pass
    set weights {}
    for {set pass 0} {$pass < 2} {incr pass} {
        set rows {}
        set rhs {}
        set index 0
        foreach point $points {
            lassign $point frequency into_input into_gate into_output vin vgate vout
            set omega [expr {2 * $pi * $frequency}]
            set across [fit::sub $vin $vout]
            set coupling [fit::sub $vin $vgate]
            set miller [fit::sub $vgate $vout]
            set jw [list 0 $omega]

            # the ladder less a lumped RF of the same conductance
            set known_input $into_input
            set known_output $into_output
            if {$cm > 0} {
                lassign [fit::ladder $omega $gf_ladder $cm] y11 y12
                set y11 [fit::sub $y11 [list $gf_ladder 0]]
                set y12 [fit::add $y12 [list $gf_ladder 0]]
                set known_input [fit::sub $known_input \
                    [fit::add [fit::mul $y11 $vin] [fit::mul $y12 $vout]]]
                set known_output [fit::sub $known_output \
                    [fit::add [fit::mul $y12 $vin] [fit::mul $y11 $vout]]]
            }
            if {$cx > 0 && $gx > 0} {
                set series [fit::series $omega $cx $gx]
                set known_output [fit::sub $known_output [fit::mul $series $vout]]
            }

            # coefficients of gin cin gf cf cc grb cgp cgd gmn gmp go co
            set input [list $vin [fit::mul $jw $vin] $across [fit::mul $jw $across] \
                [fit::mul $jw $coupling] $zero $zero $zero $zero $zero $zero $zero]
            set gate [list $zero $zero $zero $zero [fit::sub $zero [fit::mul $jw $coupling]] \
                $vgate [fit::mul $jw $vgate] [fit::mul $jw $miller] $zero $zero $zero $zero]
            set output [list $zero $zero [fit::sub $zero $across] [fit::sub $zero [fit::mul $jw $across]] \
                $zero $zero $zero [fit::sub $zero [fit::mul $jw $miller]] $vin $vgate $vout [fit::mul $jw $vout]]

            foreach terms [list $input $gate $output] current [list $known_input $into_gate $known_output] {
                set weight [expr {$pass ? [lindex $weights $index] : 1.0}]
                fit::equation rows rhs $terms $current $weight
                incr index
            }
        }
        set values [fit::lstsq $rows $rhs]

        # largest term of each equation with this pass's values
        set weights {}
        foreach point $points {
            lassign $point frequency into_input into_gate into_output vin vgate vout
            set solved [dict create]
            foreach name $tia_names value $values {
                dict set solved $name [expr {abs($value)}]
            }
            set omega [expr {2 * $pi * $frequency}]
            dict with solved {}
            set vi [fit::abs $vin]
            set vg [fit::abs $vgate]
            set vo [fit::abs $vout]
            set yf [expr {hypot($gf, $omega * $cf)}]
            lappend weights [expr {max([fit::abs $into_input], $vi * hypot($gin, $omega * $cin), \
                ($vi + $vo) * $yf, ($vi + $vg) * $omega * $cc)}]
            lappend weights [expr {max([fit::abs $into_gate], ($vi + $vg) * $omega * $cc, \
                $vg * hypot($grb, $omega * $cgp), ($vg + $vo) * $omega * $cgd)}]
            lappend weights [expr {max([fit::abs $into_output], $gmn * $vi, $gmp * $vg, \
                $vo * hypot($go, $omega * $co), ($vi + $vo) * $yf)}]
        }
    }

    # weighted residual of the last pass
    set residual 0.0
    foreach row $rows value $rhs {
        set residual [expr {$residual + ([fit::dot $row $values] - $value) ** 2}]
    }
    return [list $values [expr {sqrt($residual)}]]
}

# Node voltages {vin vgate vout} of the fitted TIA for currents into its
# input, output and gate, with an extra capacitance on the input
proc fit::tia_solve {parameters frequency into_input into_output extra {into_gate 0.0}} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    dict with parameters {}
    foreach name {cm cx gx} {
        set $name [expr {[dict exists $parameters $name] ? [dict get $parameters $name] : 0.0}]
    }
    lassign [fit::ladder $omega $gf $cm] y11 y12
    set series {0 0}
    if {$cx > 0 && $gx > 0} {
        set series [fit::series $omega $cx $gx]
    }
    set input [fit::add $y11 [fit::admittance $omega $gin [expr {$cin + $extra + $cf + $cc}]]]
    set across [fit::sub $y12 [list 0 [expr {$omega * $cf}]]]
    set coupling [fit::admittance $omega 0 $cc]
    set miller [fit::admittance $omega 0 $cgd]
    set zero {0 0}
    set matrix [list \
        [list $input [fit::sub $zero $coupling] $across [list $into_input 0]] \
        [list [fit::sub $zero $coupling] [fit::admittance $omega $grb [expr {$cc + $cgp + $cgd}]] \
            [fit::sub $zero $miller] [list $into_gate 0]] \
        [list [fit::add [list $gmn 0] $across] [fit::sub [list $gmp 0] $miller] \
            [fit::add [fit::add $y11 $series] [fit::admittance $omega $go [expr {$co + $cf + $cgd}]]] \
            [list $into_output 0]]]
    return [fit::cramer $matrix]
}

# Solve a complex 3 x 3 system, given as its augmented rows, by Cramer's
# rule in real arithmetic. The simplex calls this for every point of every
# step, and Gaussian elimination on lists costs several times as much.
proc fit::cramer {matrix} {
    lassign $matrix row1 row2 row3
    lassign $row1 a b c d
    lassign $row2 e f g h
    lassign $row3 i j k l
    lassign $a ar ai; lassign $b br bi; lassign $c cr ci; lassign $d dr di
    lassign $e er ei; lassign $f fr fi; lassign $g gr gi; lassign $h hr hi
    lassign $i ir ii; lassign $j jr ji; lassign $k kr ki; lassign $l lr li

    # 2 x 2 minors of the last two rows
    set m1r [expr {$fr * $kr - $fi * $ki - ($gr * $jr - $gi * $ji)}]
    set m1i [expr {$fr * $ki + $fi * $kr - ($gr * $ji + $gi * $jr)}]
    set m2r [expr {$er * $kr - $ei * $ki - ($gr * $ir - $gi * $ii)}]
    set m2i [expr {$er * $ki + $ei * $kr - ($gr * $ii + $gi * $ir)}]
    set m3r [expr {$er * $jr - $ei * $ji - ($fr * $ir - $fi * $ii)}]
    set m3i [expr {$er * $ji + $ei * $jr - ($fr * $ii + $fi * $ir)}]
    set detr [expr {$ar * $m1r - $ai * $m1i - ($br * $m2r - $bi * $m2i) + $cr * $m3r - $ci * $m3i}]
    set deti [expr {$ar * $m1i + $ai * $m1r - ($br * $m2i + $bi * $m2r) + $cr * $m3i + $ci * $m3r}]
    set size [expr {$detr * $detr + $deti * $deti}]
    if {$size < 1e-300} {
        error "singular system"
    }

    # each unknown: the determinant with its column replaced by the rhs
    set result {}
    foreach column {0 1 2} {
        set rows [list [list $a $b $c] [list $e $f $g] [list $i $j $k]]
        lset rows 0 $column $d
        lset rows 1 $column $h
        lset rows 2 $column $l
        lassign [lindex $rows 0] p q r
        lassign [lindex $rows 1] s t u
        lassign [lindex $rows 2] v w x
        lassign $p pr pi_; lassign $q qr qi; lassign $r rr ri
        lassign $s sr si; lassign $t tr ti; lassign $u ur ui
        lassign $v vr vi; lassign $w wr wi; lassign $x xr xi
        set n1r [expr {$tr * $xr - $ti * $xi - ($ur * $wr - $ui * $wi)}]
        set n1i [expr {$tr * $xi + $ti * $xr - ($ur * $wi + $ui * $wr)}]
        set n2r [expr {$sr * $xr - $si * $xi - ($ur * $vr - $ui * $vi)}]
        set n2i [expr {$sr * $xi + $si * $xr - ($ur * $vi + $ui * $vr)}]
        set n3r [expr {$sr * $wr - $si * $wi - ($tr * $vr - $ti * $vi)}]
        set n3i [expr {$sr * $wi + $si * $wr - ($tr * $vi + $ti * $vr)}]
        set numr [expr {$pr * $n1r - $pi_ * $n1i - ($qr * $n2r - $qi * $n2i) + $rr * $n3r - $ri * $n3i}]
        set numi [expr {$pr * $n1i + $pi_ * $n1r - ($qr * $n2i + $qi * $n2r) + $rr * $n3i + $ri * $n3r}]
        lappend result [list [expr {($numr * $detr + $numi * $deti) / $size}] \
            [expr {($numi * $detr - $numr * $deti) / $size}]]
    }
    return $result
}

# Largest relative error of the fitted output voltage against the points,
# driven as the bench drives them
proc fit::tia_error {parameters points extra} {
    set worst 0.0
    foreach point $points {
        set worst [expr {max($worst, [lindex [fit::point_error $parameters $point $extra] 0])}]
    }
    return $worst
}

# Post-amplifier

# Powers s^1 to s^count at one frequency
proc fit::powers {omega count} {
    set power {1 0}
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set power [fit::mul $power [list 0 $omega]]
        lappend result $power
    }
    return $result
}

# Polynomial 1 + c1 s + c2 s^2 + ... at one frequency
proc fit::polynomial {omega coefficients} {
    set sum {1 0}
    foreach coefficient $coefficients power [fit::powers $omega [llength $coefficients]] {
        set sum [fit::add $sum [fit::mul [list $coefficient 0] $power]]
    }
    return $sum
}

# Fit vout (1 + p1 s + p2 s^2 + p3 s^3) = gain vin (1 + z1 s + z2 s^2 + z3 s^3)
# from points {frequency vin vout}, by linear least squares weighted again
# by the last denominator (Sanathanan and Koerner), so that the high
# frequencies do not outweigh the band. Three poles and zeros follow the
# pair and, through its tails, the dummy's closed loop, whose response to
# the signal peaks near 45 MHz. The poles must lie in the left half-plane.
proc fit::post {points} {
    variable pi
    set order 3
    if {[llength $points] < 2 * $order + 2} {
        error "[llength $points] frequency points are too few for a post-amplifier fit"
    }
    set poles [lrepeat $order 0.0]
    for {set pass 0} {$pass < 5} {incr pass} {
        set rows {}
        set rhs {}
        foreach point $points {
            lassign $point frequency vin vout
            set omega [expr {2 * $pi * $frequency}]
            set terms [list $vin]
            foreach power [fit::powers $omega $order] {
                lappend terms [fit::mul $vin $power]
            }
            foreach power [fit::powers $omega $order] {
                lappend terms [fit::sub {0 0} [fit::mul $vout $power]]
            }
            set weight [fit::abs [fit::mul $vout [fit::polynomial $omega $poles]]]
            fit::equation rows rhs $terms $vout $weight
        }
        set values [fit::lstsq $rows $rhs]
        set gain [lindex $values 0]
        set poles [lrange $values [expr {$order + 1}] end]
    }
    lassign $poles p1 p2 p3
    if {$p1 <= 0 || $p2 <= 0 || $p3 <= 0 || $p1 * $p2 <= $p3} {
        error [format "the post-amplifier fit gives a pole in the right half-plane (p1 %.3g, p2 %.3g, p3 %.3g)" $p1 $p2 $p3]
    }
    set result [dict create gain $gain]
    foreach k {1 2 3} product [lrange $values 1 $order] pole $poles {
        dict set result z$k [expr {$product / $gain}]
        dict set result p$k $pole
    }
    return $result
}

# Response of the post-amplifier. With an output stage in the parameters
# (rl, cout and the bench's load) the gain is a transconductance into it.
proc fit::post_response {parameters frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set zeros [lmap k {1 2 3} {dict get $parameters z$k}]
    set poles [lmap k {1 2 3} {dict get $parameters p$k}]
    set response [fit::mul [list [dict get $parameters gain] 0] \
        [fit::div [fit::polynomial $omega $zeros] [fit::polynomial $omega $poles]]]
    if {[dict exists $parameters rl]} {
        set response [fit::mul $response [fit::output_impedance $parameters $frequency]]
    }
    return $response
}

# Output stage

# Impedance of one output: its load resistor, its own capacitance and the
# bench's load
proc fit::output_impedance {parameters frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set susceptance [expr {$omega * ([dict get $parameters cout] + [dict get $parameters load])}]
    return [fit::div {1 0} [list [expr {1.0 / [dict get $parameters rl]}] $susceptance]]
}

# Fit one output's conductance and capacitance from rows {frequency re im}
# of its voltage for a unit current into it, up to top. Above that the
# signal TIA's loop answers through the pair's gate-drain capacitance.
proc fit::output_stage {rows top load} {
    variable pi
    set equations {}
    set rhs {}
    foreach row $rows {
        lassign $row frequency re im
        if {$frequency > $top} break
        set omega [expr {2 * $pi * $frequency}]
        set admittance [fit::div {1 0} [list $re $im]]
        set weight [fit::abs $admittance]
        fit::equation equations rhs [list {1 0} [list 0 $omega]] $admittance $weight
    }
    if {[llength $rhs] < 6} {
        error "[expr {[llength $rhs] / 2}] frequency points are too few for the output stage"
    }
    lassign [fit::lstsq $equations $rhs] conductance capacitance
    if {$conductance <= 0} {
        error [format "the output's conductance fits as %.3g S" $conductance]
    }
    set cout [expr {$capacitance - $load}]
    if {$cout <= 0} {
        error [format "the output's own capacitance fits as %.3g F" $cout]
    }
    return [dict create rl [expr {1.0 / $conductance}] cout $cout load $load]
}

# Limiting

# The pair's limiting on x = (linear differential current) / (sum of both
# load currents in the dark). f(x) = x / (1 + |x|^n)^(1/n) steers the
# current, and the sum falls from its dark value towards the one that the
# fully steered pair keeps as f^2 grows, with a = dark sum / steered sum.
# Returns the differential current over the steered sum.
proc fit::limit {x sharpness ratio} {
    set steer [expr {$x / pow(1.0 + pow(abs($x), $sharpness), 1.0 / $sharpness)}]
    return [expr {$steer * ($ratio - ($ratio - 1.0) * $steer * $steer)}]
}

# Smallest of a cost over x from low to high by golden section, for a cost
# with one minimum there
proc fit::golden {cost low high} {
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set cost_a [{*}$cost $a]
    set cost_b [{*}$cost $b]
    for {set step 0} {$step < 60} {incr step} {
        if {$cost_a < $cost_b} {
            set high $b
            set b $a
            set cost_b $cost_a
            set a [expr {$high - $golden * ($high - $low)}]
            set cost_a [{*}$cost $a]
        } else {
            set low $a
            set a $b
            set cost_a $cost_b
            set b [expr {$low + $golden * ($high - $low)}]
            set cost_b [{*}$cost $b]
        }
    }
    return [expr {($low + $high) / 2}]
}

# Sharpness n of the limiting from points {x y}, y the measured differential
# output over its fully steered value, from 1 to 20. Returns n and the
# largest error.
proc fit::sharpness {points ratio} {
    if {[llength $points] < 4} {
        error "[llength $points] points are too few for the limiting"
    }
    set cost [list apply {{points ratio n} {
        set sum 0.0
        foreach point $points {
            lassign $point x y
            set sum [expr {$sum + ([fit::limit $x $n $ratio] - $y) ** 2}]
        }
        return $sum
    }} $points $ratio]
    set best [fit::golden $cost 1.0 20.0]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs([fit::limit $x $best $ratio] - $y))}]
    }
    return [list $best $worst]
}

# Inverter

# Change of the NMOS current for a change din of its gate, with slope gmn at
# the operating point and curvature set by the voltage curve, as
# gmn din (1 + din / (2 curve)) above -curve. Below it the NMOS turns off,
# and a knee of curve / 8 keeps the turn smooth.
proc fit::nmos {din gmn curve} {
    set knee [expr {$curve / 8.0}]
    set u0 [expr {$knee * log(1 + exp($curve / $knee))}]
    set slope [expr {$u0 / (1 + exp(-$curve / $knee)) / $curve}]
    set x [expr {($curve + $din) / $knee}]
    set u [expr {$knee * ($x > 30 ? $x : log(1 + exp($x)))}]
    return [expr {$gmn / (2 * $curve) * ($u * $u - $u0 * $u0) / $slope}]
}

# Curvature of the NMOS from points {din dgate dout}, a DC sweep of a
# current into the PMOS gate, in which the output node's equation of the
# fitted TIA must balance. Returns the curvature and the largest residual
# over the largest PMOS current of the sweep.
proc fit::curvature {points tia} {
    if {[llength $points] < 5} {
        error "[llength $points] points are too few for the NMOS's curvature"
    }
    set cost [list apply {{points tia x} {
        set sum 0.0
        foreach point $points {
            set residual [fit::balance $point $tia [expr {exp($x)}]]
            set sum [expr {$sum + $residual * $residual}]
        }
        return $sum
    }} $points $tia]
    set curve [expr {exp([fit::golden $cost [expr {log(0.02)}] [expr {log(20.0)}]])}]
    set worst 0.0
    set largest 0.0
    foreach point $points {
        set worst [expr {max($worst, abs([fit::balance $point $tia $curve]))}]
        set largest [expr {max($largest, abs([dict get $tia gmp] * [lindex $point 1]))}]
    }
    return [list $curve [expr {$worst / $largest}]]
}

# Current left over at the TIA's output at one DC point for a curvature
proc fit::balance {point tia curve} {
    lassign $point din dgate dout
    return [expr {[fit::nmos $din [dict get $tia gmn] $curve] + [dict get $tia gmp] * $dgate \
        + [dict get $tia go] * $dout - [dict get $tia gf] * ($din - $dout)}]
}

proc fit::post_error {parameters points} {
    set worst 0.0
    foreach point $points {
        lassign $point frequency vin vout
        set predicted [fit::mul [fit::post_response $parameters $frequency] $vin]
        set error [expr {[fit::abs [fit::sub $predicted $vout]] / [fit::abs $vout]}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Front end

# Response of the fitted signal TIA and post-amplifier, outp - outn for a
# unit photocurrent, the TIA inverting
proc fit::front_response {tia post frequency extra} {
    set solved [fit::tia_solve $tia $frequency 1.0 0.0 $extra]
    return [fit::mul [fit::sub {0 0} [lindex $solved 2]] [fit::post_response $post $frequency]]
}

# RMS relative error of the front end against rows {frequency re im}
proc fit::front_error {tia post rows extra} {
    set sum 0.0
    foreach row $rows {
        lassign $row frequency re im
        set predicted [fit::front_response $tia $post $frequency $extra]
        set error [expr {[fit::abs [fit::sub $predicted [list $re $im]]] / hypot($re, $im)}]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / [llength $rows])}]
}

# Noise

# Fit the input-referred density S^2 = white + flicker / f + voltage W(f),
# where W(f) is the input-referred share of a unit voltage noise at the
# inverter's input. Points are {frequency density weight}. A term that the
# fit would make negative is left out and the others are fitted again.
proc fit::noise {points} {
    if {[llength $points] < 4} {
        error "[llength $points] frequency points are too few for a noise fit"
    }
    set terms {white flicker voltage}
    while {1} {
        set rows {}
        set rhs {}
        foreach point $points {
            lassign $point frequency density weight
            set square [expr {$density * $density}]
            set row {}
            foreach term $terms {
                switch $term {
                    white {lappend row [expr {1.0 / $square}]}
                    flicker {lappend row [expr {1.0 / $frequency / $square}]}
                    voltage {lappend row [expr {$weight / $square}]}
                }
            }
            lappend rows $row
            lappend rhs 1.0
        }
        set values [fit::lstsq $rows $rhs]
        set negative [lsearch -exact [lmap value $values {expr {$value < 0}}] 1]
        if {$negative < 0} break
        set terms [lreplace $terms $negative $negative]
        if {![llength $terms]} {
            error "no noise term fits the spectrum"
        }
    }
    set result [dict create white 0.0 flicker 0.0 voltage 0.0]
    foreach term $terms value $values {
        dict set result $term $value
    }
    return $result
}

proc fit::noise_error {parameters points} {
    set worst 0.0
    foreach point $points {
        lassign $point frequency density weight
        set predicted [expr {sqrt([dict get $parameters white] + [dict get $parameters flicker] / $frequency \
            + [dict get $parameters voltage] * $weight)}]
        set error [expr {abs($predicted - $density) / $density}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Response measures

# -3 dB bandwidth below the first point's magnitude and the peaking of the
# highest point above it, from rows {frequency re im}. The crossing is
# interpolated in log frequency.
proc fit::bandwidth {rows} {
    measure::check_rising $rows "frequency"
    if {[llength $rows] < 3} {
        error "too few frequency points"
    }
    set low [expr {hypot([lindex $rows 0 1], [lindex $rows 0 2])}]
    if {$low <= 0} {
        error "zero response at [lindex $rows 0 0] Hz"
    }
    set level [expr {$low / sqrt(2.0)}]
    set highest $low
    set crossing {}
    set previous {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude > $highest} {
            set highest $magnitude
        }
        if {$crossing eq "" && $previous ne "" && $magnitude < $level} {
            lassign $previous f0 m0
            set share [expr {($m0 - $level) / ($m0 - $magnitude)}]
            set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
        }
        set previous [list $frequency $magnitude]
    }
    if {$crossing eq ""} {
        error "the response never falls 3 dB below its [lindex $rows 0 0] Hz value"
    }
    return [list $crossing [expr {20 * log10($highest / $low)}] $low]
}
