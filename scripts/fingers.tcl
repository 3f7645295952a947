# Inverter finger plan

# Each island is one diffusion, listed a finger at a time from the left: sig
# and ref are the two TIAs, dummy a finger tied off. Neighbours of one TIA
# share their drain, so fingers come in pairs. The kit's models move a
# finger's threshold with its distances to the diffusion ends (sa and sb),
# so both TIAs must own the same set of distances, and their centroids must
# coincide. The NMOS pairs go ABBA BAAB in one island. Four PMOS pairs cannot
# do both in one island, so they take two equal islands, AB and BA. A dummy
# sits wherever the two TIAs meet, to keep their gates apart.
namespace eval fingers {
    variable islands {
        nfet {
            {dummy sig sig dummy ref ref ref ref dummy sig sig dummy ref ref
                dummy sig sig sig sig dummy ref ref dummy}
        }
        pfet {
            {dummy sig sig dummy ref ref dummy dummy}
            {dummy ref ref dummy sig sig dummy dummy}
        }
    }

    # Diffusion from the outer gate to the island's end, and between two
    # gates, as the kit's generator draws it (one contact row)
    variable end 0.29
    variable space 0.29
}

proc fingers::islands {kind} {
    variable islands
    if {![dict exists $islands $kind]} {
        error "fingers: no islands of $kind"
    }
    return [dict get $islands $kind]
}

# Return {sa sb} of each finger of one island, for gates of length l
proc fingers::distances {island l} {
    variable end
    variable space
    set count [llength $island]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [list [expr {$end + $k * ($l + $space)}] \
            [expr {$end + ($count - 1 - $k) * ($l + $space)}]]
    }
    return $result
}

# Return {sa sb} of every finger of one role, the smaller distance first,
# sorted, so that a list serves as the role's set of distances. A list of
# islands may stand in for the plan's.
proc fingers::ends {kind l role {plan ""}} {
    set result {}
    if {$plan eq ""} {
        set plan [islands $kind]
    }
    foreach island $plan {
        foreach finger $island pair [distances $island $l] {
            if {$finger eq $role} {
                lappend result [list [format %.3f [::tcl::mathfunc::min {*}$pair]] \
                    [format %.3f [::tcl::mathfunc::max {*}$pair]]]
            }
        }
    }
    return [lsort $result]
}

# Return the first and last finger of each run of one role in an island
proc fingers::runs {island role} {
    set runs {}
    set start -1
    set count [llength $island]
    for {set k 0} {$k <= $count} {incr k} {
        set here [expr {$k < $count && [lindex $island $k] eq $role}]
        if {$here && $start < 0} {
            set start $k
        } elseif {!$here && $start >= 0} {
            lappend runs [list $start [expr {$k - 1}]]
            set start -1
        }
    }
    return $runs
}

# Return the drain stripes of one role: the stripe between the two fingers of a pair
proc fingers::drains {island role} {
    set stripes {}
    foreach run [runs $island $role] {
        lassign $run first last
        if {($last - $first) % 2 == 0} {
            error "fingers: a run of [expr {$last - $first + 1}] $role fingers does not pair"
        }
        for {set k $first} {$k < $last} {incr k 2} {
            lappend stripes [expr {$k + 1}]
        }
    }
    return $stripes
}

# Return every stripe that is no drain: sources and the dummies' stripes
proc fingers::sources {island} {
    set drains [concat [drains $island sig] [drains $island ref]]
    set stripes {}
    for {set k 0} {$k <= [llength $island]} {incr k} {
        if {$k ni $drains} {
            lappend stripes $k
        }
    }
    return $stripes
}

# Refuse an island where a dummy would touch a drain
proc fingers::check {island} {
    set drains [concat [drains $island sig] [drains $island ref]]
    foreach finger $island k [lsearch -all -exact $island dummy] {
        if {$k eq ""} continue
        if {$k in $drains || $k + 1 in $drains} {
            error "fingers: dummy finger $k touches a drain"
        }
    }
}
