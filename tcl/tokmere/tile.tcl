# ===========================================================================
# tile.tcl  Current mirrors and common-centroid pairs of MOS units
# ===========================================================================

namespace eval tokmere {
    # Rail net of each family's mirror
    variable mirror_rails [dict create nfet VSS pfet VDD]
}

# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------

# Mirror row of input units A spread evenly among output units B. The row
# is symmetric about its middle, so both groups share one centroid.
proc tokmere::spread {inputs outputs} {
    foreach {label count} [list input $inputs output $outputs] {
        if {![string is integer -strict $count] || $count < 1} {
            error "tokmere::spread: $label count '$count' is not a positive integer"
        }
    }
    if {$inputs % 2 == 1 && $outputs % 2 == 1} {
        error "tokmere::spread: $inputs input and $outputs output units are both odd\
               and cannot share a centroid"
    }

    # Left half at floor((2k + 1) n / 2a), right half its mirror image
    set total [expr {$inputs + $outputs}]
    set row   [lrepeat $total B]
    for {set k 0} {$k < ($inputs + 1) / 2} {incr k} {
        set position [expr {(2 * $k + 1) * $total / (2 * $inputs)}]
        lset row $position A
        lset row [expr {$total - 1 - $position}] A
    }
    return [join $row {}]
}

# Count and coordinate sums of one letter, columns in x and rows in y.
proc tokmere::moments {rows letter} {
    set count 0
    set sum_x 0
    set sum_y 0
    set y 0
    foreach row $rows {
        set x 0
        foreach unit [split $row {}] {
            if {$unit eq $letter} {
                incr count
                incr sum_x $x
                incr sum_y $y
            }
            incr x
        }
        incr y
    }
    return [list $count $sum_x $sum_y]
}

# Centroid of one letter in unit steps, as column and row.
proc tokmere::centroid {rows letter} {
    lassign [tokmere::moments $rows $letter] count sum_x sum_y
    if {$count == 0} {
        error "tokmere::centroid: no unit '$letter' in the pattern"
    }
    return [list [expr {double($sum_x) / $count}] [expr {double($sum_y) / $count}]]
}

# Rows of a pair pattern, each a string of A and B, checked for equal counts
# and one common centroid.
proc tokmere::pair_pattern {pattern} {
    if {[catch {llength $pattern} rows] || $rows == 0} {
        error "tokmere::pair_pattern: pattern '$pattern' is not a list of rows"
    }
    set first [lindex $pattern 0]
    foreach row $pattern {
        if {![regexp {^[AB]+$} $row]} {
            error "tokmere::pair_pattern: row '$row' holds letters other than A and B"
        }
        if {[string length $row] != [string length $first]} {
            error "tokmere::pair_pattern: rows '$first' and '$row' differ in length"
        }
    }

    # Compare sums, which are exact, rather than centroids
    lassign [tokmere::moments $pattern A] count_a sum_ax sum_ay
    lassign [tokmere::moments $pattern B] count_b sum_bx sum_by
    if {$count_a != $count_b} {
        error "tokmere::pair_pattern: pattern '$pattern' holds $count_a A and $count_b B units"
    }
    if {$sum_ax != $sum_bx || $sum_ay != $sum_by} {
        error "tokmere::pair_pattern: centroids of '$pattern' differ,\
               A at ([join [tokmere::centroid $pattern A] {, }])\
               and B at ([join [tokmere::centroid $pattern B] {, }])"
    }
    return $pattern
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# Geometry of a tiled cell in um, from rows of unit letters and the nets of
# each letter. The dict nets holds roles (letter to drain, gate and source
# net), body (the rail net), straps (metal-2 straps from the top of the
# diffusion down), buses (gate buses from the row up) and the riser nets at
# the left and right ends, from the row outward. A letter whose gate is on
# the body net is a dummy with every terminal on the rail.
proc tokmere::tile_plan {family length rows nets} {
    if {$family ni {nfet pfet}} {
        error "tokmere::tile_plan: family '$family' is not nfet or pfet"
    }
    foreach key {roles body straps buses left right} {
        if {![dict exists $nets $key]} {
            error "tokmere::tile_plan: nets hold no '$key'"
        }
        set $key [dict get $nets $key]
    }
    if {[llength $straps] == 0 || [llength $buses] == 0} {
        error "tokmere::tile_plan: a tile needs at least one strap and one bus"
    }
    set finger [tokmere::finger_plan $family $length]
    set pins   [tokmere::finger_pins $finger]
    set unit   [tokmere::unit_name tok_${family}_unit $length [tokmere::family $family default_length]]
    set pitch  [dict get $finger pitch]
    set height [dict get $finger height]

    # Rows and roles
    if {[llength $rows] == 0} {
        error "tokmere::tile_plan: no rows"
    }
    set columns [string length [lindex $rows 0]]
    foreach row $rows {
        if {$columns == 0 || [string length $row] != $columns} {
            error "tokmere::tile_plan: rows '[lindex $rows 0]' and '$row' differ in length"
        }
        foreach letter [split $row {}] {
            if {![dict exists $roles $letter]} {
                error "tokmere::tile_plan: letter '$letter' has no role"
            }
        }
    }
    dict for {letter role} $roles {
        if {[llength $role] != 3} {
            error "tokmere::tile_plan: role of '$letter' is not drain, gate and source"
        }
        lassign $role drain gate source
        if {$gate eq $body && ($drain ne $body || $source ne $body)} {
            error "tokmere::tile_plan: dummy '$letter' has a terminal off the rail"
        }
        foreach net [list $drain $source] {
            if {$net ne $body && $net ni $straps} {
                error "tokmere::tile_plan: net $net of '$letter' has no strap"
            }
        }
        if {$gate ne $body && $gate ni $buses} {
            error "tokmere::tile_plan: gate net $gate of '$letter' has no bus"
        }
    }
    foreach net [concat $straps $buses] {
        if {$net ni $left && $net ni $right} {
            error "tokmere::tile_plan: net $net has no riser"
        }
    }

    # Via tiles and their end reaches
    set tile1  [expr {[tokmere::rule via1.size] + 2 * [tokmere::rule m1.via1.enclose]}]
    set reach1 [expr {[tokmere::rule m1.via1.enclose.end] - [tokmere::rule m1.via1.enclose]}]
    set tile2  [expr {[tokmere::rule via2.size] + 2 * [tokmere::rule m2.via2.enclose]}]
    set reach2 [expr {[tokmere::rule m2.via2.enclose.end] - [tokmere::rule m2.via2.enclose]}]
    set over3  [expr {[tokmere::rule m3.via2.enclose] - [tokmere::rule m2.via2.enclose]}]

    # Space the tracks for a via2 tile, which widens a strap at its riser
    set track_pitch [tokmere::snap [expr {$tile1 / 2.0 + [tokmere::rule m2.space] + $tile2 / 2.0}] up]
    set riser_width [expr {[tokmere::rule via2.size] + 2 * [tokmere::rule m3.via2.enclose]}]
    set riser_pitch [expr {$riser_width + [tokmere::rule m3.space]}]

    # Strap tracks, top down
    set diff_y0 [dict get $finger diff_y0]
    set diff_y1 [dict get $finger diff_y1]
    lassign [dict get $pins body] - body_y0 - body_y1
    set tracks [dict create]
    set y [expr {$diff_y1 - $reach1 - $tile1 / 2.0}]
    foreach net $straps {
        dict set tracks $net $y
        set lowest $y
        set y [expr {$y - $track_pitch}]
    }

    # Column foot for the lowest via
    set column_y0 [expr {min($diff_y0, $lowest - $tile1 / 2.0 - $reach1)}]
    set floor     [expr {$body_y1 + [tokmere::rule m1.space]}]
    if {$column_y0 < $floor - 1e-9} {
        error "tokmere::tile_plan: [llength $straps] straps do not fit on the $family unit"
    }

    # Gate buses above the pads
    lassign [dict get $pins gate] - gate_y0 - gate_y1
    set pad_mid [expr {($gate_y0 + $gate_y1) / 2.0}]
    set pad_via [list [expr {$pad_mid - $tile1 / 2.0}] [expr {$pad_mid + $tile1 / 2.0}]]
    set bus_lines [dict create]
    set y [expr {[lindex $pad_via 1] + $tile1 / 2.0}]
    foreach net $buses {
        dict set bus_lines $net $y
        set highest $y
        set y [expr {$y + $track_pitch}]
    }

    # Row pitch
    if {[llength $buses] > 1} {
        set m1_top [expr {$highest + $tile1 / 2.0 + $reach1}]
    } else {
        set m1_top [lindex $pad_via 1]
    }
    set m2_top    [expr {$highest + $tile2 / 2.0}]
    set m2_bottom [expr {$lowest - $tile2 / 2.0}]
    set row_pitch [tokmere::snap [expr {max($height, \
        $m1_top + [tokmere::rule m1.space] - $body_y0, \
        $m2_top + [tokmere::rule m2.space] - $m2_bottom)}] up]

    # Units from the origin
    set units {}
    set r 0
    foreach row $rows {
        set c 0
        foreach letter [split $row {}] {
            lappend units [list $r $c [expr {$c * $pitch}] [expr {$r * $row_pitch}] $letter]
            incr c
        }
        incr r
    }
    set width [expr {$columns * $pitch}]

    # Risers from the row ends outward
    set risers {}
    set k 0
    foreach net $left {
        lappend risers [list $net [expr {-$riser_width / 2.0 - $k * $riser_pitch}]]
        incr k
    }
    set k 0
    foreach net $right {
        lappend risers [list $net [expr {$width + $riser_width / 2.0 + $k * $riser_pitch}]]
        incr k
    }

    # Strap and bus spans
    set via_reach   [expr {$tile1 / 2.0 + $reach1}]
    set riser_reach [expr {$tile2 / 2.0 + $reach2}]
    set strap_spans [dict create]
    set bus_spans   [dict create]
    foreach entry $units {
        lassign $entry r c x y letter
        lassign [dict get $roles $letter] drain gate source
        foreach net [list $drain $source] key {drain_mid source_mid} {
            if {$net ne $body} {
                tokmere::widen strap_spans [list $r $net] \
                    [expr {$x + [dict get $finger $key]}] $via_reach
            }
        }
        if {$gate ne $body} {
            tokmere::widen bus_spans [list $r $gate] \
                [expr {$x + [dict get $finger gate_mid]}] $via_reach
        }
    }
    foreach spans {strap_spans bus_spans} {
        dict for {key span} [set $spans] {
            lassign $key r net
            foreach riser $risers {
                if {[lindex $riser 0] eq $net} {
                    tokmere::widen $spans $key [lindex $riser 1] $riser_reach
                }
            }
        }
    }

    # Riser ends
    set top_row   [expr {([llength $rows] - 1) * $row_pitch}]
    set riser_y0  [expr {$m2_bottom - $over3}]
    set riser_y1  [expr {$top_row + $m2_top + $over3}]
    set top       [expr {max($riser_y1, $top_row + max($height, $m1_top))}]

    return [dict create family $family length [dict get $finger length] unit $unit \
        finger $finger pitch $pitch height $height row_pitch $row_pitch \
        width $width top $top units $units body $body roles $roles \
        tracks $tracks column_y0 $column_y0 pad_via $pad_via buses $bus_lines \
        risers $risers riser_width $riser_width riser_y0 $riser_y0 riser_y1 $riser_y1 \
        strap_spans $strap_spans bus_spans $bus_spans]
}

# Grow the span x0 x1 under key in the named dict to cover x +- reach.
proc tokmere::widen {spans_name key x reach} {
    upvar 1 $spans_name spans
    set x0 [expr {$x - $reach}]
    set x1 [expr {$x + $reach}]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] old_x0 old_x1
        set x0 [expr {min($x0, $old_x0)}]
        set x1 [expr {max($x1, $old_x1)}]
    }
    dict set spans $key [list $x0 $x1]
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

# Device lines of a tiled cell, one unit a line in layout order.
proc tokmere::tile_devices {plan} {
    set family [dict get $plan family]
    set model  sky130_fd_pr__${family}_01v8
    set width  [format %g [tokmere::family $family width]]
    set length [format %g [dict get $plan length]]
    set body   [dict get $plan body]
    set lines  {}
    set index  0
    foreach entry [dict get $plan units] {
        lassign [dict get $plan roles [lindex $entry 4]] drain gate source
        incr index
        lappend lines "XM$index $drain $gate $source $body $model W=$width L=$length"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Metal of one unit in its own coordinates. Terminals on the rail join it
# on metal 1, the others reach their straps and buses through via1.
proc tokmere::draw_unit_wiring {plan letter last_row} {
    set finger [dict get $plan finger]
    set pins   [tokmere::finger_pins $finger]
    set body   [dict get $plan body]
    lassign [dict get $plan roles $letter] drain gate source
    set half1  [expr {([tokmere::rule via1.size] + 2 * [tokmere::rule m1.via1.enclose]) / 2.0}]
    set reach1 [expr {[tokmere::rule m1.via1.enclose.end] - [tokmere::rule m1.via1.enclose]}]
    set diff_y0  [dict get $finger diff_y0]
    set diff_y1  [dict get $finger diff_y1]
    set gate_mid [dict get $finger gate_mid]
    lassign [dict get $pins body] - body_y0 - body_y1
    lassign [dict get $pins gate] gate_x0 gate_y0 gate_x1 gate_y1

    # Dummy tied to the rail
    if {$gate eq $body} {
        lassign [dict get $pins source] source_x0
        lassign [dict get $pins drain] - - drain_x1
        foreach key {source drain} {
            lassign [dict get $pins $key] x0 - x1
            tokmere::rect m1 $x0 $body_y0 $x1 $diff_y0
        }
        set x0 [expr {min($source_x0, $gate_x0)}]
        set x1 [expr {max($drain_x1, $gate_x1)}]
        tokmere::rect m1 $x0 $diff_y1 $x1 $gate_y1

        # Rail join to the next row
        if {!$last_row} {
            tokmere::rect m1 $x0 $gate_y1 $x1 [expr {[dict get $plan row_pitch] + $body_y1}]
        }
        return
    }

    # Source and drain columns
    set column_y0 [dict get $plan column_y0]
    foreach net [list $source $drain] key {source drain} {
        lassign [dict get $pins $key] x0 - x1
        set mid [dict get $finger ${key}_mid]
        if {$net eq $body} {
            tokmere::rect m1 $x0 $body_y0 $x1 $diff_y0
        } else {
            if {$column_y0 < $diff_y0} {
                tokmere::rect m1 $x0 $column_y0 $x1 $diff_y0
            }
            tokmere::via1_at $mid [dict get $plan tracks $net]
        }
    }

    # Gate stub to its bus
    set bus_y [dict get $plan buses $gate]
    if {[lsearch -exact [dict keys [dict get $plan buses]] $gate] == 0} {
        lassign [dict get $plan pad_via] via_y0 via_y1
        set wide [expr {$half1 + $reach1}]
        tokmere::rect m1 [expr {$gate_mid - $wide}] $via_y0 [expr {$gate_mid + $wide}] $via_y1
        tokmere::rect m2 [expr {$gate_mid - $wide}] $via_y0 [expr {$gate_mid + $wide}] $via_y1
        tokmere::via1_at $gate_mid [expr {($via_y0 + $via_y1) / 2.0}]
    } else {
        tokmere::rect m1 [expr {$gate_mid - $half1}] $gate_y0 \
                         [expr {$gate_mid + $half1}] [expr {$bus_y + $half1 + $reach1}]
        tokmere::via1_at $gate_mid $bus_y
    }
}

# Via2 between a metal-2 line and a metal-3 riser, centred on (x, y). The
# metal 2 reaches past the tile along x over the tile's full height.
proc tokmere::via2_at {x y} {
    set half  [expr {[tokmere::rule via2.size] / 2.0 + [tokmere::rule m2.via2.enclose]}]
    set reach [expr {$half + [tokmere::rule m2.via2.enclose.end] - [tokmere::rule m2.via2.enclose]}]
    tokmere::rect m2   [expr {$x - $reach}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
    tokmere::rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a planned tile as cell NAME. The ports are labelled in the given
# order, the body net on the first rail and every other net on its riser.
proc tokmere::draw_tile {name plan ports} {
    variable build_folder
    set unit [dict get $plan unit]
    if {[lsearch -exact [magic::cellname list allcells] $unit] < 0
        && ![file exists [file join $build_folder mag $unit.mag]]} {
        error "tokmere::draw_tile: no unit cell $unit in [file join $build_folder mag]"
    }
    set finger    [dict get $plan finger]
    set body      [dict get $plan body]
    set width     [dict get $plan width]
    set height    [dict get $plan height]
    set row_pitch [dict get $plan row_pitch]
    set units     [dict get $plan units]
    set last_row  [lindex $units end 0]
    set half1     [expr {([tokmere::rule via1.size] + 2 * [tokmere::rule m1.via1.enclose]) / 2.0}]
    set half3     [expr {[dict get $plan riser_width] / 2.0}]

    tokmere::new_cell $name
    set index 0
    foreach entry $units {
        lassign $entry r c x y letter
        tokmere::instance $unit unit$index $x $y
        incr index
    }

    # N-well over the channels
    set well [tokmere::family [dict get $plan family] well]
    if {$well ne "none" && $row_pitch > $height} {
        for {set r 0} {$r < $last_row} {incr r} {
            tokmere::rect $well 0.0 [expr {$r * $row_pitch + $height}] \
                               $width [expr {($r + 1) * $row_pitch}]
        }
    }

    # Unit wiring
    foreach entry $units {
        lassign $entry r c x y letter
        tokmere::placed $x $y 0 {
            tokmere::draw_unit_wiring $plan $letter [expr {$r == $last_row}]
        }
    }

    # Straps, buses and via2s
    foreach {spans lines} {strap_spans tracks bus_spans buses} {
        dict for {key span} [dict get $plan $spans] {
            lassign $key r net
            lassign $span x0 x1
            set y [expr {$r * $row_pitch + [dict get $plan $lines $net]}]
            tokmere::rect m2 $x0 [expr {$y - $half1}] $x1 [expr {$y + $half1}]
            foreach riser [dict get $plan risers] {
                if {[lindex $riser 0] eq $net} {
                    tokmere::via2_at [lindex $riser 1] $y
                }
            }
        }
    }

    # Risers
    set y0 [dict get $plan riser_y0]
    set y1 [dict get $plan riser_y1]
    foreach riser [dict get $plan risers] {
        lassign $riser net x
        tokmere::rect m3 [expr {$x - $half3}] $y0 [expr {$x + $half3}] $y1
    }

    # Ports
    lassign [dict get [tokmere::finger_pins $finger] body] - body_y0 - body_y1
    foreach port $ports {
        if {$port eq $body} {
            tokmere::pin $port m1 0.0 $body_y0 $width $body_y1
            continue
        }
        set found [lsearch -exact -index 0 [dict get $plan risers] $port]
        if {$found < 0} {
            error "tokmere::draw_tile: port $port has no riser"
        }
        set x [lindex [dict get $plan risers] $found 1]
        tokmere::pin $port m3 [expr {$x - $half3}] $y0 [expr {$x + $half3}] $y1
    }
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

# Cell name and family of a tiling procedure, checked.
proc tokmere::check_tile_arguments {procedure name family} {
    tokmere::check_cell_name $procedure $name
    if {$family ni {nfet pfet}} {
        error "$procedure: family '$family' is not nfet or pfet"
    }
}

# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------

# Nets and letters of a 1:RATIO mirror: input units A, output units B and a
# dummy D at each end, as a dict of rows and nets.
proc tokmere::mirror_plan_nets {family inputs ratio} {
    variable mirror_rails
    foreach {label value} [list INPUT_UNITS $inputs RATIO $ratio] {
        if {![string is integer -strict $value] || $value < 1} {
            error "tokmere::mirror: $label '$value' is not a positive integer"
        }
    }
    set outputs [expr {$inputs * $ratio}]
    if {$inputs % 2 == 1 && $outputs % 2 == 1} {
        error "tokmere::mirror: $inputs input and $outputs output units are both odd\
               and cannot share a centroid (make INPUT_UNITS or RATIO even)"
    }
    set rail [dict get $mirror_rails $family]
    set nets [dict create \
        roles  [list A [list IN IN $rail] B [list OUT IN $rail] D [list $rail $rail $rail]] \
        body   $rail \
        straps {IN OUT} \
        buses  {IN} \
        left   {IN} \
        right  {OUT}]
    return [dict create rows [list D[tokmere::spread $inputs $outputs]D] nets $nets \
        ports [list IN OUT $rail]]
}

# Draw a 1:RATIO mirror in one row and write its layout and subcircuit.
# Ports IN OUT VSS for nfet, IN OUT VDD for pfet.
proc tokmere::mirror {name family length inputs ratio} {
    tokmere::check_tile_arguments tokmere::mirror $name $family
    set layout [tokmere::mirror_plan_nets $family $inputs $ratio]
    set plan   [tokmere::tile_plan $family $length [dict get $layout rows] [dict get $layout nets]]
    tokmere::draw_tile $name $plan [dict get $layout ports]
    tokmere::finish_cell $name tokmere::mirror [tokmere::tile_devices $plan]
    return $name
}

# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------

# Nets and letters of a common-centroid pair, with a dummy D at both ends of
# every row. The common source has a riser at each end.
proc tokmere::pair_plan_nets {pattern} {
    set rows [lmap row [tokmere::pair_pattern $pattern] {string cat D $row D}]
    set nets [dict create \
        roles  {A {DA GA S} B {DB GB S} D {B B B}} \
        body   B \
        straps {DA DB S} \
        buses  {GA GB} \
        left   {DA GA S} \
        right  {DB GB S}]
    return [dict create rows $rows nets $nets ports {DA DB GA GB S B}]
}

# Draw a common-centroid pair and write its layout and subcircuit.
# Ports DA DB GA GB S B.
proc tokmere::pair {name family length pattern} {
    tokmere::check_tile_arguments tokmere::pair $name $family
    set layout [tokmere::pair_plan_nets $pattern]
    set plan   [tokmere::tile_plan $family $length [dict get $layout rows] [dict get $layout nets]]
    tokmere::draw_tile $name $plan [dict get $layout ports]
    tokmere::finish_cell $name tokmere::pair [tokmere::tile_devices $plan]
    return $name
}
