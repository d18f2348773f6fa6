# ===========================================================================
# channel.tcl  Routing channel of metal-4 tracks above a row of cells
# ===========================================================================

namespace eval tokmere {
    # Metal-3 lines and metal-4 tracks are as wide as a via3 tile with its
    # enclosure, so that a via3 at a crossing needs no pad of its own
    variable channel_width 0.33
    variable channel_pitch 0.70
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# True when two boxes lie closer than SPACE in both x and y.
proc tokmere::boxes_too_close {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
    set dy [expr {max($ay0 - $by1, $by0 - $ay1)}]
    return [expr {$dx < $space - 1e-9 && $dy < $space - 1e-9}]
}

# True when two boxes neither overlap nor touch.
proc tokmere::boxes_apart {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
    set dy [expr {max($ay0 - $by1, $by0 - $ay1)}]
    return [expr {$dx > 1e-9 || $dy > 1e-9}]
}

# Plan of a channel whose first track lies at y = BASE. Each net of NETS
# that has a connection gets one metal-4 track, in the order given, and
# each connection one metal-3 line to its track. A connection is
# {net layer x0 y0 x1 y1} in um, the layer as m3 or as Magic's metal3 of
# a label. A metal-3 box is a riser whose line continues from the end that
# faces the channel, and a metal-1 or metal-2 box is reached by a via stack
# at its centre. Cells may lie under the channel and over it.
proc tokmere::channel_plan {base nets connections} {
    variable channel_width
    variable channel_pitch
    set half  [expr {$channel_width / 2.0}]
    set end   [expr {[tokmere::rule via3.size] / 2.0 + [tokmere::rule m3.via3.enclose.end]}]
    set space [tokmere::rule m3.space]
    set pad   [lindex [lsearch -inline -index 0 [tokmere::via_stack_plan m1 m3] m3] 1]

    # Tracks in the order of the nets that are used
    set used [lsort -unique [lmap connection $connections {lindex $connection 0}]]
    foreach net $used {
        if {$net ni $nets} {
            error "tokmere::channel_plan: net $net has no place in the track order"
        }
    }
    set tracks [dict create]
    set y $base
    foreach net $nets {
        if {$net in $used} {
            dict set tracks $net $y
            set y [expr {$y + $channel_pitch}]
        }
    }

    # One line a connection, from its riser end or via stack to the track
    set lines  {}
    set stacks {}
    set vias   {}
    set spans  [dict create]
    foreach connection $connections {
        if {[llength $connection] != 6} {
            error "tokmere::channel_plan: connection '$connection' is not net, layer and box"
        }
        lassign $connection net layer x0 y0 x1 y1
        set layer [string map {metal m} $layer]
        set x [expr {($x0 + $x1) / 2.0}]
        set track [dict get $tracks $net]
        switch -- $layer {
            m3 {
                if {$x1 - $x0 < $channel_width - 1e-9} {
                    error "tokmere::channel_plan: riser of $net at x $x is narrower than $channel_width um"
                }
                set low  $y0
                set high $y1
                set line_half [expr {($x1 - $x0) / 2.0}]
            }
            m1 - m2 {
                set low  [expr {($y0 + $y1) / 2.0}]
                set high $low
                set line_half $half
                lappend stacks [list $net $x $low $layer]
            }
            default {
                error "tokmere::channel_plan: connection of $net is on $layer, not m1, m2 or m3"
            }
        }

        # Up from a cell under the channel, down from a cell over it
        if {$high <= $track - $end + 1e-9} {
            set line [list [expr {$x - $line_half}] $high [expr {$x + $line_half}] [expr {$track + $end}]]
        } elseif {$low >= $track + $end - 1e-9} {
            set line [list [expr {$x - $line_half}] [expr {$track - $end}] [expr {$x + $line_half}] $low]
        } else {
            error "tokmere::channel_plan: connection of $net from y $low to $high crosses its track at $track"
        }
        lappend lines [list $net $line]
        lappend vias [list $x $track]
        tokmere::widen spans $net $x $end
    }

    # Metal-3 clearance, pads of the via stacks included. Shapes of one net
    # may touch, but apart they keep the clearance too, because they join
    # only through their metal-4 track.
    set shapes $lines
    foreach stack $stacks {
        lassign $stack net x y
        set side [expr {$pad / 2.0}]
        lappend shapes [list $net [list [expr {$x - $side}] [expr {$y - $side}] \
                                        [expr {$x + $side}] [expr {$y + $side}]]]
    }
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net_a box_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] net_b box_b
            if {[tokmere::boxes_too_close $box_a $box_b $space]
                && ($net_a ne $net_b || [tokmere::boxes_apart $box_a $box_b])} {
                error "tokmere::channel_plan: metal 3 of $net_a ($box_a) and $net_b ($box_b)\
                       lie closer than $space um"
            }
        }
    }

    # Track boxes over the span of their vias, a lone via's track long
    # enough for the metal-4 minimum area
    set least [tokmere::snap [expr {[tokmere::rule m4.area] / $channel_width / 2.0}] up]
    set boxes [dict create]
    dict for {net span} $spans {
        lassign $span x0 x1
        set middle [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {min($x0, $middle - $least)}]
        set x1 [expr {max($x1, $middle + $least)}]
        set y [dict get $tracks $net]
        dict set boxes $net [list $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
    }
    return [dict create tracks $tracks boxes $boxes lines $lines stacks $stacks vias $vias]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Draw a planned channel in the cell being edited and return the plan.
proc tokmere::channel_route {base nets connections} {
    set plan [tokmere::channel_plan $base $nets $connections]
    set half [expr {[tokmere::rule via3.size] / 2.0 + [tokmere::rule m3.via3.enclose]}]

    foreach stack [dict get $plan stacks] {
        lassign $stack net x y layer
        tokmere::via_stack $x $y $layer m3
    }
    foreach line [dict get $plan lines] {
        tokmere::rect m3 {*}[lindex $line 1]
    }
    dict for {net box} [dict get $plan boxes] {
        tokmere::rect m4 {*}$box
    }

    # Via tiles last, so that no metal is painted over them
    foreach via [dict get $plan vias] {
        lassign $via x y
        tokmere::rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    return $plan
}
