# ===========================================================================
# grid.tcl  Manufacturing-grid snapping and length formatting
# ===========================================================================

namespace eval tokmere {
    variable grid_um 0.005
}

# ---------------------------------------------------------------------------
# Snapping
# ---------------------------------------------------------------------------

# Snap a length in um to the manufacturing grid. Mode nearest, up or down.
proc tokmere::snap {value {mode nearest}} {
    variable grid_um
    if {![string is double -strict $value]} {
        error "tokmere::snap: '$value' is not a number"
    }
    set steps [expr {$value / $grid_um}]

    # Absorb binary rounding so that 0.29 stays 58 steps under up and down
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) < 1e-6} {
        set steps $whole
    }

    switch -- $mode {
        nearest { set steps [expr {round($steps)}] }
        up      { set steps [expr {entier(ceil($steps))}] }
        down    { set steps [expr {entier(floor($steps))}] }
        default { error "tokmere::snap: unknown mode '$mode'" }
    }
    return [format %.3f [expr {$steps * $grid_um}]]
}

# True when a length in um already lies on the grid.
proc tokmere::on_grid {value} {
    variable grid_um
    if {![string is double -strict $value]} {
        error "tokmere::on_grid: '$value' is not a number"
    }
    set steps [expr {$value / $grid_um}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# ---------------------------------------------------------------------------
# Length suffix of cell names
# ---------------------------------------------------------------------------

# Suffix for a gate length, 0.5 -> l0p50, as used in cell names.
proc tokmere::length_suffix {length} {
    if {![string is double -strict $length] || $length <= 0} {
        error "tokmere::length_suffix: '$length' is not a positive length"
    }
    set hundredths [expr {$length * 100.0}]
    if {abs($hundredths - round($hundredths)) > 1e-6} {
        error "tokmere::length_suffix: length $length is not a multiple of 0.01 um"
    }
    return "l[string map {. p} [format %.2f $length]]"
}

# Cell name of a unit finger: the base name at the family's default length.
proc tokmere::unit_name {base length default} {
    if {abs($length - $default) < 1e-9} {
        return $base
    }
    return "${base}_[tokmere::length_suffix $length]"
}
