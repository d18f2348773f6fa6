# ===========================================================================
# mim.tcl  Unit MiM capacitor on metal 3 with metal-4 top plate
# ===========================================================================

namespace eval tokmere {
    variable mim_side 5.0
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

# The margin keeps each capacitor 1.34 um from a neighbour's bottom plate,
# so that units with separate plates tile on the pitch.
proc tokmere::mim_plan {{side {}}} {
    variable mim_side
    if {$side eq {}} {
        set side $mim_side
    }
    if {![string is double -strict $side] || $side < [tokmere::rule capm.width]} {
        error "tokmere::mim_plan: side '$side' is below [tokmere::rule capm.width] um"
    }
    set enclose [tokmere::rule m3.capm.enclose]
    set gap     [expr {[tokmere::rule m3.capm.space] - $enclose}]
    set margin  [tokmere::snap [expr {$gap / 2.0 + $enclose}] up]
    set pitch   [tokmere::snap [expr {$side + 2 * $margin}] up]
    return [dict create side $side margin $margin pitch $pitch \
        plate [expr {$margin - $enclose}] \
        contact [expr {$margin + [tokmere::rule capm.mimcc.enclose]}]]
}

# Top-plate and bottom-plate boxes of a unit whose origin is at (x, y).
proc tokmere::mim_plates {plan x y} {
    dict with plan {}
    return [dict create \
        top    [list [expr {$x + $margin}] [expr {$y + $margin}] \
                     [expr {$x + $pitch - $margin}] [expr {$y + $pitch - $margin}]] \
        bottom [list [expr {$x + $plate}] [expr {$y + $plate}] \
                     [expr {$x + $pitch - $plate}] [expr {$y + $pitch - $plate}]]]
}

# ---------------------------------------------------------------------------
# Unit cell
# ---------------------------------------------------------------------------

# Draw the unit capacitor with ports TOP (metal 4) and BOT (metal 3).
proc tokmere::mim_unit {} {
    set plan [tokmere::mim_plan]
    dict with plan {}
    set name tok_mim_unit

    set plates [tokmere::mim_plates $plan 0.0 0.0]

    tokmere::new_cell $name
    tokmere::rect mimcap {*}[dict get $plates top]
    tokmere::rect mimcc  $contact $contact [expr {$pitch - $contact}] [expr {$pitch - $contact}]
    tokmere::pin TOP m4  {*}[dict get $plates top]
    tokmere::pin BOT m3  {*}[dict get $plates bottom]
    return $name
}

# ---------------------------------------------------------------------------
# Tile of units
# ---------------------------------------------------------------------------

# Units on their pitch in columns and rows, each with its own plates.
# Ports TOP1 BOT1 TOP2 BOT2 ... in row order from the lower left.
proc tokmere::mim_tile {columns rows} {
    set plan [tokmere::mim_plan]
    dict with plan {}
    set name tok_mim_tile[expr {$columns * $rows}]

    tokmere::new_cell $name
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            incr index
            tokmere::instance tok_mim_unit unit$index $x $y
            set plates [tokmere::mim_plates $plan $x $y]
            tokmere::pin TOP$index m4 {*}[dict get $plates top]
            tokmere::pin BOT$index m3 {*}[dict get $plates bottom]
        }
    }
    return $name
}
