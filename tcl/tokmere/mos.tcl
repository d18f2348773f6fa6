# ===========================================================================
# mos.tcl  One-finger MOS unit with body tap, all four families
# ===========================================================================

namespace eval tokmere {
    variable families [dict create]
}

# ---------------------------------------------------------------------------
# Families
# ---------------------------------------------------------------------------

# Layers and rule names of each MOS family. The well enclosure also sets the
# side margin, because a lone unit must pass DRC with its well alone.
foreach {family diff contact tap tap_contact well width default_length \
         margin_rule tap_space_rule gate_contact_rule well_rule} {
    nfet    ndiff   ndc   psubdiff   psc   none  1.00 0.15
            diff.space  diff.space            pcon.diff.space  {}
    pfet    pdiff   pdc   nsubdiff   nsc   nwell 2.00 0.15
            nwell.pdiff.enclose  diff.space   pcon.pdiff.space nwell.ntap.enclose
    nfet_hv mvndiff mvndc mvpsubdiff mvpsc none  2.00 0.50
            mvdiff.space  mvndiff.mvptap.space pcon.diff.space  {}
    pfet_hv mvpdiff mvpdc mvnsubdiff mvnsc nwell 2.00 0.50
            nwell.mvpdiff.enclose mvdiff.space pcon.pdiff.space nwell.mvntap.enclose
} {
    dict set tokmere::families $family [dict create \
        diff $diff contact $contact tap $tap tap_contact $tap_contact \
        well $well width $width default_length $default_length \
        margin_rule $margin_rule tap_space_rule $tap_space_rule \
        gate_contact_rule $gate_contact_rule well_rule $well_rule]
}
unset family diff contact tap tap_contact well width default_length \
      margin_rule tap_space_rule gate_contact_rule well_rule

proc tokmere::family {name key} {
    variable families
    if {![dict exists $families $name]} {
        error "tokmere::family: no MOS family named '$name'"
    }
    return [dict get $families $name $key]
}

# ---------------------------------------------------------------------------
# Finger geometry
# ---------------------------------------------------------------------------

# Geometry of one finger in local um, as a dict of edges. A side margin wider
# than the family's own lines up fingers of two families in one cell.
proc tokmere::finger_plan {family length {wide_margin 0.0}} {
    set width  [tokmere::family $family width]
    set minimum [expr {[string match *_hv $family] ? [tokmere::rule mvpoly.length] \
                                                   : [tokmere::rule poly.width]}]
    if {$length < $minimum - 1e-9} {
        error "tokmere::finger_plan: $family length $length is below $minimum um"
    }
    set length [tokmere::snap $length]

    # Side margin: half the diffusion spacing, or the well enclosure
    set margin_rule [tokmere::family $family margin_rule]
    if {[tokmere::family $family well] eq "none"} {
        set margin [tokmere::snap [expr {[tokmere::rule $margin_rule] / 2.0}] up]
    } else {
        set margin [tokmere::rule $margin_rule]
    }
    set margin [tokmere::snap [expr {max($margin, $wide_margin)}] up]

    # Source and drain: end enclosure, contact, contact-to-gate space
    set contact [tokmere::rule licon.size]
    set sd [tokmere::snap [expr {max([tokmere::rule licon.diff.enclose.end] + $contact \
                                     + [tokmere::rule licon.gate.space], \
                                     [tokmere::rule sd.extension])}] up]
    set pitch [tokmere::snap [expr {2 * $margin + 2 * $sd + $length}] up]

    # Body tap strip at the bottom, inset by the well enclosure
    set well_rule [tokmere::family $family well_rule]
    set inset [expr {$well_rule eq {} ? 0.0 : [tokmere::rule $well_rule]}]
    set tap_height [expr {$contact + 2 * [tokmere::rule licon.tap.enclose.end]}]

    # A narrower thick-oxide tap gets its HVI grown to 0.84 um in the GDS,
    # which leaves notches under 0.7 um between abutted units
    if {[string match *_hv $family]} {
        set tap_height [tokmere::snap [expr {max($tap_height, [tokmere::rule mvtap.width])}] up]
    }
    set tap_y0 $inset
    set tap_y1 [expr {$tap_y0 + $tap_height}]

    # Diffusion above the tap
    set diff_y0 [tokmere::snap [expr {$tap_y1 + [tokmere::rule [tokmere::family $family tap_space_rule]]}] up]
    set diff_y1 [expr {$diff_y0 + $width}]
    set diff_x0 $margin
    set diff_x1 [expr {$pitch - $margin}]
    set gate_x0 [expr {$margin + $sd}]
    set gate_x1 [expr {$gate_x0 + $length}]
    set gate_mid [expr {($gate_x0 + $gate_x1) / 2.0}]

    # Contact columns of source and drain
    set source_mid [expr {$diff_x0 + [tokmere::rule licon.diff.enclose.end] + $contact / 2.0}]
    set drain_mid  [expr {$diff_x1 - [tokmere::rule licon.diff.enclose.end] - $contact / 2.0}]

    # Gate contact above the diffusion
    set pc_y0 [tokmere::snap [expr {$diff_y1 + [tokmere::rule [tokmere::family $family gate_contact_rule]]}] up]
    set pc_y1 [expr {$pc_y0 + $contact}]
    set height [tokmere::snap [expr {$pc_y1 + [tokmere::rule li.space] + 0.005}] up]

    return [dict create family $family length $length width $width \
        margin $margin sd $sd pitch $pitch height $height inset $inset \
        tap_y0 $tap_y0 tap_y1 $tap_y1 diff_x0 $diff_x0 diff_x1 $diff_x1 \
        diff_y0 $diff_y0 diff_y1 $diff_y1 gate_x0 $gate_x0 gate_x1 $gate_x1 \
        gate_mid $gate_mid source_mid $source_mid drain_mid $drain_mid \
        pc_y0 $pc_y0 pc_y1 $pc_y1]
}

# Pin boxes of a finger in local um: source, drain, gate pad and body rail.
proc tokmere::finger_pins {plan} {
    dict with plan {}
    set strip    [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m1.via1.enclose]}]
    set m1_over  [tokmere::rule m1.mcon.enclose]
    set m1_end   [tokmere::rule m1.mcon.enclose.end]

    # A gate pad 0.4 um wide meets the metal-1 minimum area of 0.083 um2
    set pad_half 0.2
    return [dict create \
        source [list [expr {$source_mid - $strip}] $diff_y0 [expr {$source_mid + $strip}] $diff_y1] \
        drain  [list [expr {$drain_mid - $strip}]  $diff_y0 [expr {$drain_mid + $strip}]  $diff_y1] \
        gate   [list [expr {$gate_mid - $pad_half}] [expr {$pc_y0 - $m1_over}] \
                     [expr {$gate_mid + $pad_half}] [expr {$pc_y1 + $m1_over}]] \
        body   [list 0.0 [expr {$tap_y0 + $m1_end}] $pitch [expr {$tap_y1 - $m1_end}]]]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Body tap strip with its contact row, local interconnect and metal-1 rail.
proc tokmere::draw_tap_strip {plan} {
    dict with plan {}
    set tap         [tokmere::family $family tap]
    set tap_contact [tokmere::family $family tap_contact]
    set end         [tokmere::rule licon.tap.enclose.end]
    set li_over     [tokmere::rule li.licon.enclose.end]
    set pins        [tokmere::finger_pins $plan]

    tokmere::rect $tap         $inset $tap_y0 [expr {$pitch - $inset}] $tap_y1
    tokmere::rect $tap_contact [expr {$inset + $end}] [expr {$tap_y0 + $end}] \
                               [expr {$pitch - $inset - $end}] [expr {$tap_y1 - $end}]
    tokmere::rect li           0.0 [expr {$tap_y0 + $end - $li_over}] \
                               $pitch [expr {$tap_y1 - $end + $li_over}]
    tokmere::rect mcon         [expr {$inset + $end}] [expr {$tap_y0 + $end}] \
                               [expr {$pitch - $inset - $end}] [expr {$tap_y1 - $end}]
    tokmere::rect m1           {*}[dict get $pins body]
}

# Diffusion, gate with its contact pad, and contacted source and drain,
# unless columns is 0, which leaves source and drain to draw_contact.
proc tokmere::draw_finger {plan {columns 1}} {
    dict with plan {}
    set diff      [tokmere::family $family diff]
    set contact   [tokmere::family $family contact]
    set half      [expr {[tokmere::rule licon.size] / 2.0}]
    set end       [tokmere::rule licon.diff.enclose.end]
    set li_over   [tokmere::rule li.licon.enclose.end]
    set pins      [tokmere::finger_pins $plan]

    # Active area and gate
    tokmere::rect $diff $diff_x0 $diff_y0 $diff_x1 $diff_y1
    tokmere::rect poly  $gate_x0 [expr {$diff_y0 - [tokmere::rule poly.endcap]}] \
                        $gate_x1 $pc_y1

    # Gate contact pad
    set pad_half [expr {max($length / 2.0, $half + [tokmere::rule licon.poly.enclose.end])}]
    tokmere::rect poly [expr {$gate_mid - $pad_half}] [expr {$pc_y0 - [tokmere::rule licon.poly.enclose]}] \
                       [expr {$gate_mid + $pad_half}] [expr {$pc_y1 + [tokmere::rule licon.poly.enclose]}]
    tokmere::rect pc   [expr {$gate_mid - $half}] $pc_y0 [expr {$gate_mid + $half}] $pc_y1
    lassign [dict get $pins gate] pad_x0 pad_y0 pad_x1 pad_y1
    tokmere::rect li   $pad_x0 $pc_y0 $pad_x1 $pc_y1
    tokmere::rect mcon [expr {$gate_mid - $half}] $pc_y0 [expr {$gate_mid + $half}] $pc_y1
    tokmere::rect m1   {*}[dict get $pins gate]

    # Source and drain columns
    if {!$columns} {
        return
    }
    foreach mid [list $source_mid $drain_mid] {
        set x0 [expr {$mid - $half}]
        set x1 [expr {$mid + $half}]
        tokmere::rect $contact $x0 [expr {$diff_y0 + $li_over}] $x1 [expr {$diff_y1 - $li_over}]
        tokmere::rect li       $x0 $diff_y0 $x1 $diff_y1
        tokmere::rect mcon     $x0 [expr {$diff_y0 + $li_over}] $x1 [expr {$diff_y1 - $li_over}]
    }
    tokmere::rect m1 {*}[dict get $pins source]
    tokmere::rect m1 {*}[dict get $pins drain]
}

# One contact with its via1 at the low or high end of the source or drain,
# in place of a column. Two such contacts at opposite ends of a finger face
# each other across the gate over no more than their own corners, where two
# columns would couple along the whole width. Returns the local y of the
# via centre.
proc tokmere::draw_contact {plan key end} {
    if {$key ni {source drain}} {
        error "tokmere::draw_contact: key '$key' is not source or drain"
    }
    if {$end ni {low high}} {
        error "tokmere::draw_contact: end '$end' is not low or high"
    }
    dict with plan {}
    set contact [tokmere::family $family contact]
    set size    [tokmere::rule licon.size]
    set li_over [tokmere::rule li.licon.enclose.end]
    set strip   [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m1.via1.enclose]}]
    set mid     [dict get $plan ${key}_mid]

    # Metal 1 of the minimum area ends on the diffusion edge, and the local
    # interconnect of the minimum area is centred on the contact
    set pad [tokmere::snap [expr {max([tokmere::rule via1.size] \
                                      + 2 * [tokmere::rule m1.via1.enclose.end], \
                                      [tokmere::rule m1.area] / (2 * $strip))}] up]
    set li_length [tokmere::snap [expr {max($size + 2 * $li_over, \
                                            [tokmere::rule li.area] / $size)}] up]
    if {$end eq "low"} {
        set y [expr {$diff_y0 + $pad / 2.0}]
    } else {
        set y [expr {$diff_y1 - $pad / 2.0}]
    }
    set li_y0 [expr {$y - $li_length / 2.0}]
    set li_y1 [expr {$y + $li_length / 2.0}]
    set half [expr {$size / 2.0}]
    tokmere::rect $contact [expr {$mid - $half}] [expr {$y - $half}] [expr {$mid + $half}] [expr {$y + $half}]
    tokmere::rect li       [expr {$mid - $half}] $li_y0 [expr {$mid + $half}] $li_y1
    tokmere::rect mcon     [expr {$mid - $half}] [expr {$y - $half}] [expr {$mid + $half}] [expr {$y + $half}]
    tokmere::rect m1       [expr {$mid - $strip}] [expr {$y - $pad / 2.0}] \
                           [expr {$mid + $strip}] [expr {$y + $pad / 2.0}]
    tokmere::via1_at $mid $y
    return $y
}

proc tokmere::draw_well {plan} {
    dict with plan {}
    set well [tokmere::family $family well]
    if {$well ne "none"} {
        tokmere::rect $well 0.0 0.0 $pitch $height
    }
}

# ---------------------------------------------------------------------------
# Unit cell
# ---------------------------------------------------------------------------

# Draw a unit finger cell with ports D G S B and return its name.
proc tokmere::mos_unit {family base length} {
    set name [tokmere::unit_name $base $length [tokmere::family $family default_length]]
    set plan [tokmere::finger_plan $family $length]
    set pins [tokmere::finger_pins $plan]

    tokmere::new_cell $name
    tokmere::draw_well      $plan
    tokmere::draw_tap_strip $plan
    tokmere::draw_finger    $plan
    foreach {port key} {D drain G gate S source B body} {
        tokmere::pin $port m1 {*}[dict get $pins $key]
    }
    return $name
}

# ---------------------------------------------------------------------------
# Row of units
# ---------------------------------------------------------------------------

# Via1 between a metal-1 strip and a metal-2 strap, centred on (x, y). Magic
# draws a via1 tile as the cut with its minimum metal surround.
proc tokmere::via1_at {x y} {
    set half [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m1.via1.enclose]}]
    tokmere::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Units in parallel on their own pitch: one gate line, source and drain
# straps on metal 2, body rails joined by abutment. Ports D G S B.
proc tokmere::unit_row {family base length count} {
    set unit  [tokmere::unit_name $base $length [tokmere::family $family default_length]]
    set plan  [tokmere::finger_plan $family $length]
    set pins  [tokmere::finger_pins $plan]
    set pitch [dict get $plan pitch]
    set name  "[string map {_unit _row} $base]$count"
    if {$unit ne $base} {
        append name _[tokmere::length_suffix $length]
    }

    tokmere::new_cell $name
    for {set k 0} {$k < $count} {incr k} {
        tokmere::instance $unit unit$k [expr {$k * $pitch}] 0.0
    }
    set last [expr {($count - 1) * $pitch}]

    # Straps, source low and drain high in the diffusion
    set strap  [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m2.via1.enclose]}]
    set low    [expr {[dict get $plan diff_y0] + 0.1 + $strap}]
    set high   [expr {[dict get $plan diff_y1] - 0.1 - $strap}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        tokmere::via1_at [expr {$x + [dict get $plan source_mid]}] $low
        tokmere::via1_at [expr {$x + [dict get $plan drain_mid]}]  $high
    }

    # Strap ends reach past the end vias by the end enclosure
    set reach [expr {[tokmere::rule m2.via1.enclose.end] - [tokmere::rule m2.via1.enclose]}]
    lassign [dict get $pins drain] x0 y0 x1 y1
    tokmere::pin D m2 [expr {$x0 - $reach}] [expr {$high - $strap}] \
                      [expr {$last + $x1 + $reach}] [expr {$high + $strap}]
    lassign [dict get $pins gate] x0 y0 x1 y1
    tokmere::pin G m1 $x0 $y0 [expr {$last + $x1}] $y1
    lassign [dict get $pins source] x0 y0 x1 y1
    tokmere::pin S m2 [expr {$x0 - $reach}] [expr {$low - $strap}] \
                      [expr {$last + $x1 + $reach}] [expr {$low + $strap}]
    lassign [dict get $pins body] x0 y0 x1 y1
    tokmere::pin B m1 $x0 $y0 [expr {$last + $x1}] $y1
    return $name
}
