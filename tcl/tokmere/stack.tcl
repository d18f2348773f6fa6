# ===========================================================================
# stack.tcl  Series stacks of MOS units joined by short jumpers
# ===========================================================================

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# Geometry and nets of COUNT units in series from port D to the rail, in
# one row with a dummy at each end. Unit 1 holds D. The units run right to
# left from D, because a unit's source column then faces the drain column
# of the next unit across the row gap, where a short metal-1 jumper joins
# them. Boxes are in um from the left dummy's origin.
proc tokmere::stack_plan {family length count} {
    variable mirror_rails
    if {$family ni {nfet pfet}} {
        error "tokmere::stack_plan: family '$family' is not nfet or pfet"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "tokmere::stack_plan: count '$count' is not a positive integer"
    }
    set rail   [dict get $mirror_rails $family]
    set finger [tokmere::finger_plan $family $length]
    set pins   [tokmere::finger_pins $finger]
    set pitch  [dict get $finger pitch]
    set unit   [tokmere::unit_name tok_${family}_unit $length [tokmere::family $family default_length]]
    lassign [dict get $pins source] source_x0 - source_x1
    lassign [dict get $pins drain]  drain_x0  - drain_x1
    lassign [dict get $pins gate]   gate_x0 gate_y0 gate_x1 gate_y1
    lassign [dict get $pins body]   - body_y0 - body_y1
    set diff_y0 [dict get $finger diff_y0]
    set diff_y1 [dict get $finger diff_y1]

    # Units from D to the rail, each as {index x drain source}
    set units {}
    for {set index 1} {$index <= $count} {incr index} {
        set x      [expr {($count + 1 - $index) * $pitch}]
        set drain  N[expr {$index - 1}]
        set source N$index
        if {$index == 1} {
            set drain D
        }
        if {$index == $count} {
            set source $rail
        }
        lappend units [list $index $x $drain $source]
    }

    # Jumpers from each unit's drain column to the source column on its right
    set jumpers {}
    for {set position 1} {$position < $count} {incr position} {
        set x [expr {$position * $pitch}]
        lappend jumpers [list [expr {$x + $drain_x0}] $diff_y0 \
                              [expr {$x + $pitch + $source_x1}] $diff_y1]
    }

    # Gate line over every pad, the rail tie of the last source, and ports
    set first  $pitch
    set last   [expr {$count * $pitch}]
    set middle [expr {(($count + 1) / 2) * $pitch}]
    set gate_line [list [expr {$first + $gate_x0}] $gate_y0 [expr {$last + $gate_x1}] $gate_y1]
    set tie       [list [expr {$first + $source_x0}] $body_y0 [expr {$first + $source_x1}] $diff_y0]
    set width     [expr {($count + 2) * $pitch}]
    set ports [dict create \
        D     [list [expr {$last + $drain_x0}] $diff_y0 [expr {$last + $drain_x1}] $diff_y1] \
        G     [list [expr {$middle + $gate_x0}] $gate_y0 [expr {$middle + $gate_x1}] $gate_y1] \
        $rail [list 0.0 $body_y0 $width $body_y1]]

    return [dict create family $family length [dict get $finger length] unit $unit \
        finger $finger rail $rail pitch $pitch width $width count $count \
        units $units dummies [list 0.0 [expr {($count + 1) * $pitch}]] \
        jumpers $jumpers gate_line $gate_line tie $tie ports $ports]
}

# Device lines of a stack: the units from D to the rail, then the dummies.
proc tokmere::stack_devices {plan} {
    set family [dict get $plan family]
    set rail   [dict get $plan rail]
    set model  sky130_fd_pr__${family}_01v8
    set width  [format %g [tokmere::family $family width]]
    set length [format %g [dict get $plan length]]
    set lines  {}
    foreach entry [dict get $plan units] {
        lassign $entry index x drain source
        lappend lines "XM$index $drain G $source $rail $model W=$width L=$length"
    }
    set index [dict get $plan count]
    foreach x [dict get $plan dummies] {
        incr index
        lappend lines "XM$index $rail $rail $rail $rail $model W=$width L=$length"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Draw COUNT units in series as cell NAME and write its layout and
# subcircuit. Ports D G VSS for nfet, D G VDD for pfet.
proc tokmere::stack {name family length count} {
    variable build_folder
    tokmere::check_cell_name tokmere::stack $name
    set plan [tokmere::stack_plan $family $length $count]
    set unit [dict get $plan unit]
    if {[lsearch -exact [magic::cellname list allcells] $unit] < 0
        && ![file exists [file join $build_folder mag $unit.mag]]} {
        error "tokmere::stack: no unit cell $unit in [file join $build_folder mag]"
    }
    set rail [dict get $plan rail]

    tokmere::new_cell $name
    foreach entry [dict get $plan units] {
        lassign $entry index x
        tokmere::instance $unit unit$index $x 0.0
    }

    # Dummies tied to the rail, wired as in a tile
    set dummy [dict create finger [dict get $plan finger] body $rail \
                   roles [list D [list $rail $rail $rail]]]
    set index 0
    foreach x [dict get $plan dummies] {
        tokmere::instance $unit dummy[incr index] $x 0.0
        tokmere::placed $x 0.0 0 {
            tokmere::draw_unit_wiring $dummy D 1
        }
    }

    # Jumpers, gate line and rail tie
    foreach box [dict get $plan jumpers] {
        tokmere::rect m1 {*}$box
    }
    tokmere::rect m1 {*}[dict get $plan gate_line]
    tokmere::rect m1 {*}[dict get $plan tie]

    foreach port [list D G $rail] {
        tokmere::pin $port m1 {*}[dict get $plan ports $port]
    }
    tokmere::finish_cell $name tokmere::stack [tokmere::stack_devices $plan]
    return $name
}
