# ===========================================================================
# ring.test  Guard-ring gaps, segment counts and plans
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# tokmere::ring_gap
# ---------------------------------------------------------------------------

# From rules.tcl and ring.tcl, in um, core box to the ring's tap:
#   ptap            diff.space                                    0.270
#   ptap_hv         mvndiff.mvptap.space                          0.370
#   ptap_hv, well   mvwelldiff.ptap.space - nwell.mvpdiff.enclose
#                   0.76 - 0.33                                   0.430
#   ntap            ndiff.nwell.space + nwell.ntap.enclose
#                   0.34 + 0.18                                   0.520
#   ntap, well      nwell.space + nwell.ntap.enclose  1.27 + 0.18 1.450
#   ntap_hv         mvwelldiff.ptap.space, over 0.34 + 0.33       0.760
#   ntap_hv, well   mvnwell.space + nwell.mvntap.enclose
#                   2.00 + 0.33                                   2.330
test ring_gap-hand-values {every family, with and without core well} -body {
    lmap {family well} {ptap 0 ptap 1 ptap_hv 0 ptap_hv 1 ntap 0 ntap 1 ntap_hv 0 ntap_hv 1} {
        tokmere::ring_gap $family $well
    }
} -match numbers -result {0.270 0.270 0.370 0.430 0.520 1.450 0.760 2.330}

# ---------------------------------------------------------------------------
# tokmere::ring_steps
# ---------------------------------------------------------------------------

test ring_steps-rounds-up {2.89 um takes six 0.5 um steps} -body {
    tokmere::ring_steps 2.89
} -result 6

test ring_steps-exact-length {3.0 um takes six steps, not seven} -body {
    tokmere::ring_steps 3.0
} -result 6

test ring_steps-one-grid-step-over {3.005 um takes seven steps} -body {
    tokmere::ring_steps 3.005
} -result 7

test ring_steps-binary-length {0.1 + 0.2 + 2.7 um takes six steps} -body {
    tokmere::ring_steps [expr {0.1 + 0.2 + 2.7}]
} -result 6

# ---------------------------------------------------------------------------
# Plan of the reference ring
# ---------------------------------------------------------------------------

# tok_nfet_hv_unit, box 1.37 x 3.25 um, in deep n-well inside ntap_hv:
#   columns   1.37 + 2 x 0.76 = 2.89 um        6 steps, opening 3.00
#   rows      3.25 + 2 x 0.76 = 4.77 um       10 steps, opening 5.00
#   hole      mvnwell.space + 2 x 0.33 = 2.66  6 steps, not binding
#   outer     opening + 2 x 0.48               3.96 x 5.96
#   core      0.48 + (3.00 - 1.37) / 2 = 1.295, 0.48 + (5.00 - 3.25) / 2 = 1.355
test ring_plan-reference-counts {six by ten edges} -body {
    set plan [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]
    lmap key {gap columns rows outer_x outer_y core_x core_y} {dict get $plan $key}
} -match numbers -result {0.760 6 10 3.96 5.96 1.295 1.355}

# Inner n-well edge 0.48 + 0.33 = 0.81 from the ring's outer edge; deep
# n-well edge 1.03 outside it at -0.22; outer n-well edge 0.40 further out
test ring_plan-reference-wells {deep n-well and n-well frame} -body {
    set plan [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]
    concat [dict get $plan deep_well] [dict get $plan well_outer] [dict get $plan well_inner]
} -match numbers -result {-0.22 -0.22 4.18 6.18  -0.62 -0.62 4.58 6.58  0.81 0.81 3.15 5.15}

test ring_plan-no-deep-no-wells {a ring without deep n-well draws no frame} -body {
    dict exists [tokmere::ring_plan ntap_hv 0 1.37 3.25 0 1] deep_well
} -result 0

# A small thin core: the n-well hole of 1.27 + 2 x 0.18 = 1.63 um binds
test ring_plan-small-core-hole {0.1 um core in an ntap ring} -body {
    set plan [tokmere::ring_plan ntap 1 0.1 0.1 0 0]
    list [dict get $plan columns] [dict get $plan rows]
} -result {4 4}

test ring_plan-ptap-no-hole {0.1 um core in a ptap ring: 0.1 + 0.54 um} -body {
    set plan [tokmere::ring_plan ptap 0 0.1 0.1 0 0]
    list [dict get $plan columns] [dict get $plan rows]
} -result {2 2}

# ---------------------------------------------------------------------------
# Plan errors
# ---------------------------------------------------------------------------

test ring_plan-rejects-thick-core-thin-ring {nfet_hv in ntap fails} -body {
    tokmere::ring_plan ntap 1 1.37 3.25 0 1
} -returnCodes error -result "tokmere::ring_plan: a thick-oxide core needs a ring of the same oxide, not ntap"

test ring_plan-rejects-deep-ptap {deep n-well in a p-tap ring fails} -body {
    tokmere::ring_plan ptap_hv 1 1.37 3.25 0 1
} -returnCodes error -result "tokmere::ring_plan: deep n-well is closed by an n-tap ring, not ptap_hv"

test ring_plan-rejects-unknown-family {ptap_lv fails} -body {
    tokmere::ring_plan ptap_lv 0 1.0 1.0 0 0
} -returnCodes error -result "tokmere::tap_family: no tap family named 'ptap_lv'"

test ring_plan-rejects-zero-width {width 0 fails} -body {
    tokmere::ring_plan ptap 0 0 1.0 0 0
} -returnCodes error -result "tokmere::ring_plan: core width '0' is not a positive length"

test ring_plan-rejects-deep-2 {deep 2 fails} -body {
    tokmere::ring_plan ntap 2 1.0 1.0 0 0
} -returnCodes error -result "tokmere::ring_plan: deep must be 0 or 1, not '2'"

# ---------------------------------------------------------------------------
# tokmere::ring_segments
# ---------------------------------------------------------------------------

test ring_segments-count {4 corners and 2 x (6 + 10) edges} -body {
    llength [tokmere::ring_segments [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]]
} -result 36

test ring_segments-corner-names {corners first, in this order} -body {
    lmap segment [lrange [tokmere::ring_segments [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]] 0 3] {
        lrange $segment 0 1
    }
} -result {{tok_ntap_hv_corner corner_lower_left} {tok_ntap_hv_corner corner_lower_right} {tok_ntap_hv_corner corner_upper_left} {tok_ntap_hv_corner corner_upper_right}}

test ring_segments-corner-origins {corners at the corners of 3.96 x 5.96} -body {
    set origins {}
    foreach segment [lrange [tokmere::ring_segments [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]] 0 3] {
        lappend origins {*}[lrange $segment 2 4]
    }
    return $origins
} -match numbers -result {0.0 0.0 0  3.48 0.0 0  0.0 5.48 0  3.48 5.48 0}

# Edges abut on the 0.5 um step from the corner; a rotated edge has its
# origin at its upper-left corner
test ring_segments-edge-origins {first and last edges of each side} -body {
    set segments [tokmere::ring_segments [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]]
    set origins {}
    foreach name {bottom1 top6 left1 right10} {
        lappend origins {*}[lrange [lsearch -index 1 -inline $segments $name] 2 4]
    }
    return $origins
} -match numbers -result {0.48 0.0 0  2.98 5.48 0  0.0 0.98 1  3.48 5.48 1}

test ring_segments-edge-cells {every edge is the family's edge cell} -body {
    lsort -unique [lmap segment [lrange [tokmere::ring_segments [tokmere::ring_plan ntap_hv 1 1.37 3.25 0 1]] 4 end] {
        lindex $segment 0
    }]
} -result tok_ntap_hv_edge
