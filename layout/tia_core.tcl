# tia_core layout

# Set the device sizes of cells/tia_core.spice
set nmos_w 10
set nmos_l 0.6
set pmos_w 10
set pmos_l 0.3
set cc_size 24.5
set cf_size 3.02
set rf_w 1.41
set rf_length 110.6
set rs_w 0.35
set rs_length 485.0
set rb_w 0.35
set rb_length 270

# Split RS and RB into an even number of equal segments, as ABBA needs
set rs_segments 8
set rb_segments 4

cd build/layout
load tia_core -silent

# Work in microns, since box values would otherwise be read in lambda
units microns
puts "tia_core: placing the inverter row"

# Snap to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Stack contacts at (x, y) from level low to high (0 locali, 1 to 4 metal1 to metal4)
proc vias {x y low high} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.3 0.3 0.4}
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        set pad [expr {$half + ($level == 0 ? 0.06 : 0.1)}]
        foreach metal [lrange $metals $level [expr {$level + 1}]] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Use a bare via1 on the 0.23 um transistor stripes. A padded one would come
# too close to the next stripe at the PMOS finger pitch.
proc stripe_via {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.18}] [expr {$x + 0.16}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc place {device name x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}$args
}

proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name FreeSans 0.3 0 0 0 center $layer
    port make
}

# Place one diffusion in a tap ring, gates contacted at the bottom only
proc mos {device name x w l fingers} {
    place $device $name $x 0 w $w l $l nf $fingers guard 1 topc 0
    return [dict create x $x l $l pitch [expr {$l + 0.29}] \
        width [expr {0.85 + $fingers * $l + ($fingers + 1) * 0.29}]]
}

proc stripe_x {mos k} {
    return [expr {[dict get $mos x] + 0.57 + $k * [dict get $mos pitch]}]
}

proc gate_x {mos f} {
    return [expr {[dict get $mos x] + 0.715 + [dict get $mos l] / 2.0 + $f * [dict get $mos pitch]}]
}

# Join a group of gates and drop it onto its bus
proc gate_group {mos first last bus_y} {
    set x1 [expr {[gate_x $mos $first] - 0.15}]
    set x2 [expr {[gate_x $mos $last] + 0.15}]
    rect metal1 $x1 0.395 $x2 0.63
    set x [expr {($x1 + $x2) / 2.0}]
    vwire metal1 $x 0.5 $bus_y 0.3
    vias $x $bus_y 1 2
}

# Tie a dummy gate to the ring below it
proc gate_to_ring {mos f} {
    set x [gate_x $mos $f]
    rect locali [expr {$x - 0.085}] -0.05 [expr {$x + 0.085}] 0.5
    rect metal1 [expr {$x - 0.2}] 0.35 [expr {$x + 0.2}] 0.63
}

# Tie the outer stripes to the ring sides
proc stripes_to_ring {mos} {
    set x [dict get $mos x]
    set width [dict get $mos width]
    rect locali $x 5.9 [expr {$x + 0.6}] 6.2
    rect locali [expr {$x + $width - 0.6}] 5.9 [expr {$x + $width}] 6.2
}

proc drain_up {mos k top bus_y} {
    set x [stripe_x $mos $k]
    vwire metal1 $x [expr {$top - 0.5}] [expr {$bus_y + 0.25}] 0.23
    stripe_via $x $bus_y
}

proc source_strap {mos stripes strap_y} {
    foreach k $stripes {
        stripe_via [stripe_x $mos $k] $strap_y
    }
}

# Place count resistor bodies side by side in a tap ring
proc resistors {device name x y w l count} {
    place $device $name $x $y w $w l $l nx $count guard 1
    return [dict create x $x y $y w $w pitch [expr {$w + 0.48}] count $count \
        width [expr {1.13 + $count * $w + ($count - 1) * 0.48}] \
        height [expr {$l + 5.29}]]
}

proc column_x {array k} {
    return [expr {[dict get $array x] + 0.565 + $k * [dict get $array pitch] + [dict get $array w] / 2.0}]
}

# Find a met2 track across the heads, index 0 nearest the body
proc track_y {array end index} {
    set offset [expr {2.35 - 0.7 * $index}]
    if {$end eq "top"} {
        return [expr {[dict get $array y] + [dict get $array height] - $offset}]
    }
    return [expr {[dict get $array y] + $offset}]
}

# Find the met1 of a head, short of the body
proc head_span {array end} {
    set y [dict get $array y]
    if {$end eq "top"} {
        set top [expr {$y + [dict get $array height]}]
        return [list [expr {$top - 2.6}] [expr {$top - 0.595}]]
    }
    return [list [expr {$y + 0.595}] [expr {$y + 2.6}]]
}

# Run a met2 track from a head to x2
proc head_track {array k end index x2} {
    set x1 [column_x $array $k]
    set y [track_y $array $end $index]
    vias $x1 $y 1 2
    hwire metal2 [expr {$x1 - 0.25}] $x2 $y 0.5
}

# Link two heads: neighbours in met1, others over a met2 track
proc link {array a b end} {
    if {abs($a - $b) == 1} {
        lassign [head_span $array $end] y1 y2
        set half [expr {[dict get $array w] / 2.0 - 0.05}]
        rect metal1 [expr {[column_x $array $a] - $half}] $y1 [expr {[column_x $array $b] + $half}] $y2
    } else {
        head_track $array $a $end 0 [column_x $array $b]
        vias [column_x $array $b] [track_y $array $end 0] 1 2
    }
}

# Chain each side's bodies in series, entering at the given end
proc chain {array start} {
    set count [expr {[dict get $array count] - 2}]
    foreach side {A B} {
        set columns {}
        for {set i 1} {$i <= $count} {incr i} {
            set is_a [expr {$i % 4 == 1 || $i % 4 == 0}]
            if {($side eq "A") == $is_a} {
                lappend columns $i
            }
        }
        set end [expr {$start eq "top" ? "bottom" : "top"}]
        foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
            link $array $a $b $end
            set end [expr {$end eq "top" ? "bottom" : "top"}]
        }
    }
}

# Tie the dummy bodies: top heads to the ring in li, bottom heads down to the vss plate
proc dummies {array} {
    set y [dict get $array y]
    set top [expr {$y + [dict get $array height]}]
    set half [expr {[dict get $array w] / 2.0}]
    foreach k [list 0 [expr {[dict get $array count] - 1}]] {
        set x [column_x $array $k]
        rect locali [expr {$x - $half}] [expr {$top - 0.6}] [expr {$x + $half}] $top
        rect metal1 [expr {$x - $half + 0.05}] $y [expr {$x + $half - 0.05}] [expr {$y + 1.0}]
    }
}

# Contact the bottom of a ring and drop it onto the vss rail
proc ring_to_rail {array rail_top} {
    set x [dict get $array x]
    set y [dict get $array y]
    set x2 [expr {$x + [dict get $array width]}]
    rect mcon [expr {$x + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x + 0.2}] $rail_top [expr {$x2 - 0.2}] [expr {$y + 0.12}]
}

# Place a MIM unit turned so that the met4 strip of its bottom plate lies on top
proc mim {name x y size} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $size l $size
    select cell $name
    rotate 270
    return [dict create x $x y $y size $size \
        width [expr {$size + 0.4}] height [expr {$size + 1.86}]]
}

# Short a dummy unit's top plate to its bottom-plate strip
proc mim_short {unit} {
    set x [dict get $unit x]
    set y [dict get $unit y]
    set size [dict get $unit size]
    rect metal4 [expr {$x + 0.6}] [expr {$y + $size}] [expr {$x + $size - 0.2}] [expr {$y + $size + 1.5}]
}

# Buses and rails (wire centres)
set row_top [expr {0.835 + $pmos_w + 0.74}]
set out_ref_y [expr {$row_top + 0.925}]
set out_sig_y [expr {$out_ref_y + 2.0}]
set vss_top_y [expr {$out_sig_y + 2.1}]
set vdd_y [expr {$vss_top_y + 1.5}]
set in_ref_y -0.95
set gp_ref_y -1.95
set gp_sig_y -2.95
set in_sig_y -3.95
set strap_y [expr {0.785 + $nmos_w / 2.0 - 0.2}]

# Place the row of CF, PMOS and NMOS, outputs up and inputs down
set cf_count 6
set cf_pitch [expr {$cf_size + 1.6}]
set cf_width [expr {($cf_count - 1) * $cf_pitch + $cf_size + 0.4}]
set n_fingers 18
set p_fingers 10
set n_width [expr {0.85 + $n_fingers * $nmos_l + ($n_fingers + 1) * 0.29}]
set p_width [expr {0.85 + $p_fingers * $pmos_l + ($p_fingers + 1) * 0.29}]
set row_width [expr {$cf_width + 2.5 + $p_width + 2.0 + $n_width + 1.3}]
set cf_x [expr {-$row_width / 2.0}]
set p_x [expr {$cf_x + $cf_width + 2.5}]
set n_x [expr {$p_x + $p_width + 2.0}]
set row_right [expr {$n_x + $n_width + 1.3}]
set pmos [mos sky130_fd_pr__pfet_01v8 MP $p_x $pmos_w $pmos_l $p_fingers]
set nmos [mos sky130_fd_pr__nfet_01v8 MN $n_x $nmos_w $nmos_l $n_fingers]

# NMOS: dummy, A4 B4 B4 A4, dummy, with sources on the odd stripes
puts "tia_core: wiring the inverters"
set n_top [expr {0.785 + $nmos_w}]
gate_to_ring $nmos 0
gate_to_ring $nmos 17
gate_group $nmos 1 4 $in_sig_y
gate_group $nmos 5 12 $in_ref_y
gate_group $nmos 13 16 $in_sig_y
foreach k {2 4 14 16} { drain_up $nmos $k $n_top $out_sig_y }
foreach k {6 8 10 12} { drain_up $nmos $k $n_top $out_ref_y }
source_strap $nmos {0 1 3 5 7 9 11 13 15 17 18} $strap_y
stripes_to_ring $nmos

# PMOS: dummy, A2 B2 B2 A2, dummy
set p_top [expr {0.835 + $pmos_w}]
gate_to_ring $pmos 0
gate_to_ring $pmos 9
gate_group $pmos 1 2 $gp_sig_y
gate_group $pmos 3 6 $gp_ref_y
gate_group $pmos 7 8 $gp_sig_y
foreach k {2 8} { drain_up $pmos $k $p_top $out_sig_y }
foreach k {4 6} { drain_up $pmos $k $p_top $out_ref_y }
source_strap $pmos {0 1 3 5 7 9 10} $strap_y
stripes_to_ring $pmos

# Strap the sources and rise to the supply rails
hwire metal2 [expr {$p_x - 1.3}] [expr {$p_x + $p_width - 0.3}] $strap_y 0.5
hwire metal2 [expr {$n_x + 0.3}] $row_right $strap_y 0.5
set x [expr {$p_x - 1.0}]
vias $x $strap_y 2 3
vwire metal3 $x $strap_y [expr {$vdd_y + 0.5}] 0.6
set x [expr {$row_right - 0.3}]
vias $x $strap_y 2 3
vwire metal3 $x $strap_y $vss_top_y 0.6
vias $x $vss_top_y 2 3

# Place CF as dummy A B B A dummy, bottom plates up to the outputs and top plates down to the inputs
puts "tia_core: placing CF, CC and the resistor arrays"
set cf_roles {dummy sig ref ref sig dummy}
for {set i 0} {$i < $cf_count} {incr i} {
    set x [expr {$cf_x + $i * $cf_pitch}]
    set unit [mim CF$i $x 1.5 $cf_size]
    set cx [expr {$x + [dict get $unit width] / 2.0}]
    set top [expr {1.5 + [dict get $unit height]}]
    set role [lindex $cf_roles $i]
    if {$role eq "dummy"} {
        mim_short $unit
        vwire metal3 $cx [expr {$top - 0.3}] $vss_top_y 0.6
        vias $cx $vss_top_y 2 3
        continue
    }
    vwire metal3 $cx [expr {$top - 0.3}] [set out_${role}_y] 0.6
    vias $cx [set out_${role}_y] 2 3
    vwire metal4 $cx 2.2 [set in_${role}_y] 0.6
    vias $cx [set in_${role}_y] 2 4
}

# Mirror the CC pair about the centre line and feed both plates from the buses above
set cc_top -5.4
set cc_width [expr {$cc_size + 1.86}]
set cc_height [expr {$cc_size + 0.4}]
set cc_gap 1.8
foreach {name side role} {CC_sig -1 sig CC_ref 1 ref} {
    set x [expr {$side > 0 ? $cc_gap : -$cc_gap - $cc_width}]
    place sky130_fd_pr__cap_mim_m3_1 $name $x [expr {$cc_top - $cc_height}] w $cc_size l $cc_size
    if {$side < 0} {
        select cell $name
        sideways
    }
    set cx [expr {$side * ($cc_gap + $cc_width / 2.0)}]
    vwire metal3 $cx [expr {$cc_top - 0.3}] [set gp_${role}_y] 0.6
    vias $cx [set gp_${role}_y] 2 3
    set lead [expr {$side * ($cc_gap + 0.7 * $cc_width)}]
    vwire metal4 $lead [expr {$cc_top - 0.8}] [set in_${role}_y] 0.6
    vias $lead [set in_${role}_y] 2 4
}

# Place RF in two halves left of the row
set rf_width [expr {1.13 + 6 * $rf_w + 5 * 0.48}]
set rf_bottom [expr {$row_top + 0.025 - $rf_length - 5.29}]
set rf_right [expr {$cf_x - 5.64}]
set channel 2.2
set rf2 [resistors sky130_fd_pr__res_high_po_1p41 RF2 [expr {$rf_right - $rf_width}] $rf_bottom $rf_w $rf_length 6]
set rf1 [resistors sky130_fd_pr__res_high_po_1p41 RF1 [expr {$rf_right - 2 * $rf_width - $channel}] $rf_bottom $rf_w $rf_length 6]
set trunk_sig [expr {$rf_right + 0.9}]
set trunk_ref [expr {$rf_right + 3.4}]

# Place RS beside the input trunks and RB under CC_ref
set array_top [expr {$cc_top - $cc_height - 2.6}]
set rs_segment [expr {double($rs_length) / $rs_segments}]
set rb_segment [expr {double($rb_length) / $rb_segments}]
set rs_count [expr {2 * $rs_segments + 2}]
set rb_count [expr {2 * $rb_segments + 2}]
set rs [resistors sky130_fd_pr__res_high_po_0p35 RS [expr {$trunk_ref + 1.5}] \
    [expr {$array_top - $rs_segment - 5.29}] $rs_w $rs_segment $rs_count]
set rb [resistors sky130_fd_pr__res_high_po_0p35 RB 2.5 \
    [expr {$array_top - $rb_segment - 5.29}] $rb_w $rb_segment $rb_count]

# Series chains and dummies
puts "tia_core: wiring the resistors"
foreach {array start} [list $rs bottom $rb top $rf1 top $rf2 top] {
    chain $array $start
    dummies $array
}

# Run the input trunks from the top of RF2 down past RS in met3
foreach {role column index rs_column} {sig 4 1 1 ref 3 0 2} {
    set x [set trunk_$role]
    vias $x [set in_${role}_y] 2 3
    head_track $rf2 $column top $index $x
    vias $x [track_y $rf2 top $index] 2 3
    vwire metal3 $x [track_y $rf2 top $index] [track_y $rs bottom $rs_column] 0.4
}

# Lift the RF outputs from RF1
foreach {k role} {1 sig 2 ref} {
    set x [column_x $rf1 $k]
    vwire metal1 $x [expr {[lindex [head_span $rf1 top] 1] - 0.5}] [expr {[set out_${role}_y] + 0.25}] 0.5
    vias $x [set out_${role}_y] 1 2
}

# Link the two RF halves across their tops, so the middle node stays short
foreach {role from to index} {ref 3 2 0 sig 4 1 1} {
    head_track $rf1 $from top $index [column_x $rf2 $to]
    vias [column_x $rf2 $to] [track_y $rf2 top $index] 1 2
}

# Take the RS inputs from columns 1 and 2, and both vss ends into the right dummy
foreach {k role} {1 sig 2 ref} {
    head_track $rs $k bottom $k [set trunk_$role]
    vias [set trunk_$role] [track_y $rs bottom $k] 2 3
}
set last [expr {$rs_count - 1}]
link $rs [expr {$last - 1}] $last bottom
link $rs [expr {$last - 2}] $last bottom

# Feed RB from the gap between the CCs, with pbias at the far end
foreach {k role x} {1 sig -0.45 2 ref 0.45} {
    head_track $rb $k top $k $x
    vias $x [set gp_${role}_y] 2 3
    vias $x [track_y $rb top $k] 2 3
    vwire metal3 $x [set gp_${role}_y] [track_y $rb top $k] 0.3
}
set last [expr {$rb_count - 2}]
link $rb [expr {$last - 1}] $last top
set pbias_x [expr {[dict get $rb x] + [dict get $rb width] + 1.5}]
head_track $rb $last top 1 $pbias_x

# Buses
puts "tia_core: drawing buses and rails"
set gp_edge [expr {max($cc_gap + $cc_width / 2.0, $p_x + $p_width) + 0.3}]
hwire metal2 [expr {[column_x $rf1 1] - 0.25}] [stripe_x $nmos 16] $out_sig_y 0.5
hwire metal2 [expr {[column_x $rf1 2] - 0.25}] [stripe_x $nmos 12] $out_ref_y 0.5
hwire metal2 [expr {$trunk_sig - 0.3}] [expr {$n_x + $n_width}] $in_sig_y 0.5
hwire metal2 [expr {$trunk_ref - 0.3}] [expr {$n_x + $n_width}] $in_ref_y 0.5
hwire metal2 [expr {-$gp_edge}] $gp_edge $gp_sig_y 0.5
hwire metal2 [expr {-$gp_edge}] $gp_edge $gp_ref_y 0.5

# Frame the cell in vss, met1 along the bottom and met2 elsewhere
set lowest [expr {min($rf_bottom, [dict get $rs y], [dict get $rb y])}]
set vss_bottom_y [expr {$lowest - 1.0}]
set frame_left [expr {[dict get $rf1 x] - 1.1}]
set frame_right [expr {$row_right + 1.2}]
hwire metal1 [expr {$frame_left - 0.3}] [expr {$frame_right + 0.3}] $vss_bottom_y 0.8
foreach array [list $rf1 $rf2 $rs $rb] {
    ring_to_rail $array [expr {$vss_bottom_y + 0.4}]
}
hwire metal2 [expr {$frame_left - 0.3}] [expr {$frame_right + 0.3}] $vss_top_y 0.8
foreach x [list $frame_left $frame_right] {
    vwire metal2 $x $vss_bottom_y $vss_top_y 0.6
    vias $x $vss_bottom_y 1 2
}
hwire metal3 [expr {$p_x - 1.3}] [expr {$p_x + $p_width}] $vdd_y 1.0

# Ports
set label_x [expr {$trunk_ref + 2.0}]
port_label in_sig metal2 $label_x $in_sig_y
port_label out_sig metal2 $label_x $out_sig_y
port_label in_ref metal2 $label_x $in_ref_y
port_label out_ref metal2 $label_x $out_ref_y
port_label pbias metal2 [expr {$pbias_x - 0.3}] [track_y $rb top 1]
port_label vdd metal3 [expr {$p_x + $p_width / 2.0}] $vdd_y
port_label vss metal2 $label_x $vss_top_y

# Write the cell and count Magic's DRC errors
select top cell
puts "tia_core: bounding box [box values]"
save tia_core
gds write tia_core.gds
drc check
drc count total
quit -noprompt
