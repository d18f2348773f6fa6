# ===========================================================================
# mos.test  MOS families, finger plans and pin boxes
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

proc tokmere_tests::plan_values {family length keys} {
    set plan [tokmere::finger_plan $family $length]
    return [lmap key $keys {dict get $plan $key}]
}

# ---------------------------------------------------------------------------
# tokmere::family
# ---------------------------------------------------------------------------

test family-default-length {nfet_hv defaults to 0.50} -body {
    tokmere::family nfet_hv default_length
} -match numbers -result 0.50

test family-rejects-unknown-name {nmos fails} -body {
    tokmere::family nmos width
} -returnCodes error -result "tokmere::family: no MOS family named 'nmos'"

# ---------------------------------------------------------------------------
# Length limits
# ---------------------------------------------------------------------------

test finger_plan-nfet-below-minimum {nfet at 0.145 fails} -body {
    tokmere::finger_plan nfet 0.145
} -returnCodes error -match glob -result "*nfet length 0.145 is below*"

test finger_plan-nfet-at-minimum {nfet at 0.15 passes} -body {
    dict get [tokmere::finger_plan nfet 0.15] length
} -result 0.150

test finger_plan-nfet_hv-below-minimum {nfet_hv at 0.495 fails} -body {
    tokmere::finger_plan nfet_hv 0.495
} -returnCodes error -match glob -result "*nfet_hv length 0.495 is below*"

test finger_plan-nfet_hv-at-minimum {nfet_hv at 0.5 passes} -body {
    dict get [tokmere::finger_plan nfet_hv 0.5] length
} -result 0.500

test finger_plan-rejects-unknown-family {nmos fails} -body {
    tokmere::finger_plan nmos 0.15
} -returnCodes error -result "tokmere::family: no MOS family named 'nmos'"

test finger_plan-rejects-garbled-length {length 0.15x fails} -body {
    tokmere::finger_plan nfet 0.15x
} -returnCodes error -match glob -result "*0.15x*"

# ---------------------------------------------------------------------------
# Hand-computed nfet at L 0.15
# ---------------------------------------------------------------------------

# From rules.tcl, in um:
#   margin      diff.space / 2                 0.27 / 2                  0.135
#   sd          end enclose + licon + gate     0.06 + 0.17 + 0.055       0.285
#   pitch       2 margin + 2 sd + L            0.27 + 0.57 + 0.15        0.990
#   diff_x1     pitch - margin                 0.99 - 0.135              0.855
#   gate_x0     margin + sd                    0.135 + 0.285             0.420
#   source_mid  margin + end enclose + half    0.135 + 0.06 + 0.085      0.280
#   drain_mid   diff_x1 - end enclose - half   0.855 - 0.06 - 0.085      0.710
#   tap_y1      licon + 2 tap end enclose      0.17 + 0.24               0.410
#   diff_y0     tap_y1 + diff.space            0.41 + 0.27               0.680
#   diff_y1     diff_y0 + width                0.68 + 1.00               1.680
#   pc_y0       diff_y1 + pcon.diff.space      1.68 + 0.19               1.870
#   pc_y1       pc_y0 + licon                  1.87 + 0.17               2.040
#   height      pc_y1 + li.space + one step    2.04 + 0.17 + 0.005       2.215

test finger_plan-nfet-columns {nfet x edges at L 0.15} -body {
    tokmere_tests::plan_values nfet 0.15 \
        {margin sd pitch diff_x0 diff_x1 gate_x0 gate_x1 gate_mid source_mid drain_mid}
} -match numbers -result {0.135 0.285 0.99 0.135 0.855 0.42 0.57 0.495 0.28 0.71}

test finger_plan-nfet-rows {nfet y edges at L 0.15} -body {
    tokmere_tests::plan_values nfet 0.15 \
        {inset tap_y0 tap_y1 diff_y0 diff_y1 pc_y0 pc_y1 height}
} -match numbers -result {0.0 0.0 0.41 0.68 1.68 1.87 2.04 2.215}

# Metal strips are half a via1 plus its enclosure, 0.075 + 0.055, each side
test finger_pins-nfet-boxes {nfet pin boxes at L 0.15} -body {
    set pins [tokmere::finger_pins [tokmere::finger_plan nfet 0.15]]
    concat {*}[lmap key {source drain gate body} {dict get $pins $key}]
} -match numbers -result {
    0.15  0.68  0.41  1.68
    0.58  0.68  0.84  1.68
    0.295 1.84  0.695 2.07
    0.0   0.06  0.99  0.35
}

# ---------------------------------------------------------------------------
# Hand-computed pfet at L 0.15
# ---------------------------------------------------------------------------

# The well enclosure 0.18 sets the margin whole and insets the tap strip;
# pc_y0 uses pcon.pdiff.space 0.235.
test finger_plan-pfet-edges {pfet edges at L 0.15} -body {
    tokmere_tests::plan_values pfet 0.15 \
        {margin pitch inset tap_y0 tap_y1 diff_y0 diff_y1 pc_y0}
} -match numbers -result {0.18 1.08 0.18 0.18 0.59 0.86 2.86 3.095}

# ---------------------------------------------------------------------------
# Properties over all families
# ---------------------------------------------------------------------------

test finger_plan-contacts-symmetric {source and drain mirror about the gate} -body {
    set bad {}
    foreach family {nfet pfet nfet_hv pfet_hv} {
        set plan [tokmere::finger_plan $family [tokmere::family $family default_length]]
        dict with plan {}
        if {abs($source_mid + $drain_mid - 2 * $gate_mid) > 1e-9} {
            lappend bad $family
        }
    }
    set bad
} -result {}

# The nfet top is pc_y1 + li.space + 0.005; every family needs at least
# pc_y1 + li.space so that its gate contact stays inside the cell.
test finger_plan-height-clears-gate-contact {height reaches pc_y1 + li.space} -body {
    set bad {}
    foreach family {nfet pfet nfet_hv pfet_hv} {
        set plan   [tokmere::finger_plan $family [tokmere::family $family default_length]]
        set height [dict get $plan height]
        set needed [expr {[dict get $plan pc_y1] + [tokmere::rule li.space]}]
        if {$height < $needed - 1e-9} {
            lappend bad "$family $height < [format %.3f $needed]"
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------
# Wide margin
# ---------------------------------------------------------------------------

test finger_plan-wide-margin-matches-pfet {nfet with margin 0.18 takes the pfet pitch} -body {
    set plan [tokmere::finger_plan nfet 0.15 0.18]
    list [dict get $plan margin] [dict get $plan pitch]
} -match numbers -result {0.18 1.08}

test finger_plan-narrow-margin-ignored {margin 0.1 keeps the nfet margin} -body {
    dict get [tokmere::finger_plan nfet 0.15 0.1] margin
} -match numbers -result 0.135

# ---------------------------------------------------------------------------
# tokmere::draw_contact
# ---------------------------------------------------------------------------

# Shapes that a drawing procedure paints, as {layer x0 y0 x1 y1}, with
# tokmere::rect standing in for Magic
proc tokmere_tests::recorded {body} {
    variable shapes {}
    rename ::tokmere::rect ::tokmere_tests::magic_rect
    proc ::tokmere::rect {layer x0 y0 x1 y1} {
        lappend ::tokmere_tests::shapes [list $layer $x0 $y0 $x1 $y1]
    }
    set code [catch {uplevel 1 $body} result]
    rename ::tokmere::rect {}
    rename ::tokmere_tests::magic_rect ::tokmere::rect
    if {$code} {
        error $result
    }
    return [list $result $shapes]
}

# Shape of one layer among recorded shapes
proc tokmere_tests::shape_of {shapes layer} {
    return [lrange [lsearch -inline -index 0 $shapes $layer] 1 end]
}

# The nfet of the switch unit: diffusion 0.68 to 1.68, drain at 0.755.
#   metal 1     0.15 + 2 x 0.085 = 0.32 tall, 0.26 wide    0.625 0.68 0.885 1.00
#   via centre  0.68 + 0.16                                0.84
#   li          0.17 + 2 x 0.08 = 0.33 about the centre    0.67 0.675 0.84 1.005
test draw_contact-low-end {nfet drain at the low end} -body {
    lassign [tokmere_tests::recorded {
        tokmere::draw_contact [tokmere::finger_plan nfet 0.15 0.18] drain low
    }] y shapes
    concat $y [tokmere_tests::shape_of $shapes m1] [tokmere_tests::shape_of $shapes li]
} -match numbers -result {0.84 0.625 0.68 0.885 1.00 0.67 0.675 0.84 1.005}

# Source at 0.325: metal 1 from 1.68 - 0.32 to 1.68, via at 1.52
test draw_contact-high-end {nfet source at the high end} -body {
    lassign [tokmere_tests::recorded {
        tokmere::draw_contact [tokmere::finger_plan nfet 0.15 0.18] source high
    }] y shapes
    concat $y [tokmere_tests::shape_of $shapes m1]
} -match numbers -result {1.52 0.195 1.36 0.455 1.68}

test draw_contact-rejects-gate {key gate fails} -body {
    tokmere::draw_contact [tokmere::finger_plan nfet 0.15] gate low
} -returnCodes error -result "tokmere::draw_contact: key 'gate' is not source or drain"

test draw_contact-rejects-middle {end middle fails} -body {
    tokmere::draw_contact [tokmere::finger_plan nfet 0.15] drain middle
} -returnCodes error -result "tokmere::draw_contact: end 'middle' is not low or high"

cleanupTests
