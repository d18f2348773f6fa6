# ===========================================================================
# tap.tcl  Guard-ring corner and edge segments
# ===========================================================================

namespace eval tokmere {
    variable tap_families [dict create]
    variable ring_width   0.48
    variable ring_step    0.50
}

# ---------------------------------------------------------------------------
# Families
# ---------------------------------------------------------------------------

foreach {family tap contact well enclose_rule port} {
    ptap    psubdiff   psc   none  {}                   SUB
    ntap    nsubdiff   nsc   nwell nwell.ntap.enclose   WELL
    ptap_hv mvpsubdiff mvpsc none  {}                   SUB
    ntap_hv mvnsubdiff mvnsc nwell nwell.mvntap.enclose WELL
} {
    dict set tokmere::tap_families $family [dict create \
        tap $tap contact $contact well $well enclose_rule $enclose_rule port $port]
}
unset family tap contact well enclose_rule port

proc tokmere::tap_family {name key} {
    variable tap_families
    if {![dict exists $tap_families $name]} {
        error "tokmere::tap_family: no tap family named '$name'"
    }
    return [dict get $tap_families $name $key]
}

# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------

# One segment: an edge is ring_step long, a corner is square. The tap spans
# the whole pitch so that segments abut into an unbroken ring; an n-well
# reaches past the pitch by its enclosure, where neighbours overlap it.
proc tokmere::tap_segment {family shape} {
    variable ring_width
    variable ring_step
    switch -- $shape {
        edge    { set length $ring_step }
        corner  { set length $ring_width }
        default { error "tokmere::tap_segment: unknown shape '$shape'" }
    }
    set name "tok_${family}_$shape"

    set half   [expr {[tokmere::rule licon.size] / 2.0}]
    set x_mid  [expr {$length / 2.0}]
    set y_mid  [expr {$ring_width / 2.0}]
    set m1_half [expr {$half + [tokmere::rule m1.mcon.enclose.end]}]

    tokmere::new_cell $name
    if {[tokmere::tap_family $family well] ne "none"} {
        set enclose [tokmere::rule [tokmere::tap_family $family enclose_rule]]
        tokmere::rect nwell [expr {-$enclose}] [expr {-$enclose}] \
                            [expr {$length + $enclose}] [expr {$ring_width + $enclose}]
    }
    tokmere::rect [tokmere::tap_family $family tap] 0.0 0.0 $length $ring_width
    tokmere::rect [tokmere::tap_family $family contact] \
        [expr {$x_mid - $half}] [expr {$y_mid - $half}] [expr {$x_mid + $half}] [expr {$y_mid + $half}]
    tokmere::rect mcon \
        [expr {$x_mid - $half}] [expr {$y_mid - $half}] [expr {$x_mid + $half}] [expr {$y_mid + $half}]

    # Corners carry full squares so that both directions of edge join them
    if {$shape eq "corner"} {
        tokmere::rect li 0.0 0.0 $length $ring_width
        tokmere::pin [tokmere::tap_family $family port] m1 0.0 0.0 $length $ring_width
    } else {
        tokmere::rect li 0.0 [expr {$y_mid - $half}] $length [expr {$y_mid + $half}]
        tokmere::pin [tokmere::tap_family $family port] m1 \
            0.0 [expr {$y_mid - $m1_half}] $length [expr {$y_mid + $m1_half}]
    }
    return $name
}
