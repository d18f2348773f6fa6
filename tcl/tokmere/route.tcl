# ===========================================================================
# route.tcl  Wires, via stacks and subcell ports for block routing
# ===========================================================================

namespace eval tokmere {
    # Metal layers in order, with the via tile above each
    variable metals     {m1 m2 m3 m4}
    variable vias_above [dict create m1 via1 m2 via2 m3 via3]
}

# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

# Index of a routing metal, or an error naming the known ones.
proc tokmere::metal_index {layer} {
    variable metals
    set index [lsearch -exact $metals $layer]
    if {$index < 0} {
        error "tokmere: layer '$layer' is not one of $metals"
    }
    return $index
}

# Squares of a via stack from metal LOWER to metal UPPER, as {layer side}
# pairs: each metal pad takes the largest end enclosure of the vias that
# land on it, and each via tile is its cut with Magic's minimum surround.
proc tokmere::via_stack_plan {lower upper} {
    variable metals
    variable vias_above
    set first [tokmere::metal_index $lower]
    set last  [tokmere::metal_index $upper]
    if {$last <= $first} {
        error "tokmere::via_stack_plan: $upper is not above $lower"
    }

    # Cut size and enclosures of each via level
    set cuts [dict create \
        via1 [list [tokmere::rule via1.size] [tokmere::rule m1.via1.enclose] \
                   [tokmere::rule m1.via1.enclose.end] [tokmere::rule m2.via1.enclose.end]] \
        via2 [list [tokmere::rule via2.size] [tokmere::rule m2.via2.enclose] \
                   [tokmere::rule m2.via2.enclose.end] [tokmere::rule m3.via2.enclose]] \
        via3 [list [tokmere::rule via3.size] [tokmere::rule m3.via3.enclose] \
                   [tokmere::rule m3.via3.enclose.end] [tokmere::rule m4.via3.enclose]]]

    set pads [dict create]
    set tiles {}
    for {set index $first} {$index < $last} {incr index} {
        set below [lindex $metals $index]
        set above [lindex $metals [expr {$index + 1}]]
        set via   [dict get $vias_above $below]
        lassign [dict get $cuts $via] cut surround below_end above_end
        lappend tiles [list $via [expr {$cut + 2 * $surround}]]
        foreach layer [list $below $above] enclose [list $below_end $above_end] {
            set side [expr {$cut + 2 * $enclose}]
            if {![dict exists $pads $layer] || [dict get $pads $layer] < $side} {
                dict set pads $layer $side
            }
        }
    }
    # A pad that only passes a signal through keeps its metal's minimum area
    set squares {}
    dict for {layer side} $pads {
        set least [tokmere::snap [expr {sqrt([tokmere::rule $layer.area])}] up]
        lappend squares [list $layer [expr {max($side, $least)}]]
    }
    return [concat $squares $tiles]
}

# Box of a straight wire of WIDTH along the centre line (x0, y0) to
# (x1, y1), which must be horizontal or vertical. The wire reaches half its
# width past each end, so that wires meeting at a corner overlap.
proc tokmere::wire_box {x0 y0 x1 y1 width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "tokmere::wire_box: width '$width' is not a positive length"
    }
    if {abs($x1 - $x0) > 1e-9 && abs($y1 - $y0) > 1e-9} {
        error "tokmere::wire_box: ($x0, $y0) to ($x1, $y1) is neither horizontal nor vertical"
    }
    set half [expr {$width / 2.0}]
    return [list [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
                 [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Via stack centred on (x, y) from metal LOWER up to metal UPPER.
proc tokmere::via_stack {x y lower upper} {
    # The plan lists metals before vias, so that no via is painted over
    foreach square [tokmere::via_stack_plan $lower $upper] {
        lassign $square layer side
        set half [expr {$side / 2.0}]
        tokmere::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                             [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Path on one metal through the points given as x y x y ..., each leg
# horizontal or vertical, of the layer's minimum width unless given.
proc tokmere::wire {layer points {width {}}} {
    tokmere::metal_index $layer
    if {$width eq {}} {
        set width [tokmere::rule $layer.width]
    }
    if {[llength $points] < 4 || [llength $points] % 2 != 0} {
        error "tokmere::wire: points '$points' are not two or more x y pairs"
    }
    set count [expr {[llength $points] / 2}]
    for {set index 1} {$index < $count} {incr index} {
        lassign [lrange $points [expr {2 * $index - 2}] [expr {2 * $index + 1}]] x0 y0 x1 y1
        tokmere::rect $layer {*}[tokmere::wire_box $x0 $y0 $x1 $y1 $width]
    }
}

# Via tile alone, centred on (x, y), between two adjacent metals, for a
# point where a wire of each metal passes over the tile and carries its own
# end enclosure. A via stack's square pads are wider than a riser and would
# reach the neighbouring riser.
proc tokmere::via_joint_tile {lower upper} {
    variable metals
    variable vias_above
    set first [tokmere::metal_index $lower]
    set last  [tokmere::metal_index $upper]
    if {$last != $first + 1} {
        error "tokmere::via_joint_tile: $upper is not the metal above $lower"
    }
    set via [dict get $vias_above $lower]
    return [list $via [expr {[tokmere::rule $via.size] + 2 * [tokmere::rule $lower.$via.enclose]}]]
}

proc tokmere::via_joint {x y lower upper} {
    lassign [tokmere::via_joint_tile $lower $upper] layer side
    set half [expr {$side / 2.0}]
    tokmere::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                         [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------------------
# Subcell ports
# ---------------------------------------------------------------------------

# Ports of a drawn cell as a dict of name to {layer x0 y0 x1 y1}, in the
# cell's own um. This loads CELL into Magic, so call it before new_cell of
# the cell that places it.
proc tokmere::port_boxes {cell} {
    set boxes [dict create]
    foreach port [dict get [tokmere::core_facts $cell] ports] {
        lassign $port name layer x0 y0 x1 y1
        dict set boxes $name [list $layer $x0 $y0 $x1 $y1]
    }
    return $boxes
}

# Box of a subcell port moved by (dx, dy), as layer x0 y0 x1 y1.
proc tokmere::moved_port {boxes port dx dy} {
    if {![dict exists $boxes $port]} {
        error "tokmere::moved_port: no port $port among [dict keys $boxes]"
    }
    lassign [dict get $boxes $port] layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Label the ports in the given order on their boxes, a dict of name to
# layer x0 y0 x1 y1; every box is labelled, and none twice.
proc tokmere::label_ports {order boxes} {
    if {[lsort [dict keys $boxes]] ne [lsort -unique $order]
        || [llength $order] != [dict size $boxes]} {
        error "tokmere::label_ports: order '$order' does not name the ports\
               '[dict keys $boxes]' once each"
    }
    foreach port $order {
        tokmere::pin $port {*}[dict get $boxes $port]
    }
}
