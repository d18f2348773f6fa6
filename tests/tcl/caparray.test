# ===========================================================================
# caparray.test  Capacitor array order, centroids, lines and limits
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# True when two boxes x0 y0 x1 y1 lie closer than space, or overlap.
proc tokmere_tests::too_close {box other space} {
    lassign $box x0 y0 x1 y1
    lassign $other u0 v0 u1 v1
    set dx [expr {max($u0 - $x1, $x0 - $u1)}]
    set dy [expr {max($v0 - $y1, $y0 - $v1)}]
    return [expr {max($dx, $dy) < $space - 1e-9}]
}

# Metal-4 and metal-2 shapes of every group, as group layer box triples.
proc tokmere_tests::wiring {plan} {
    set shapes {}
    dict for {group line} [dict get $plan lines] {
        lappend shapes [list $group m4 [dict get $line top]]
        lappend shapes [list $group m2 [dict get $line bottom]]
    }
    foreach stub [dict get $plan stubs] {
        lappend shapes [list [dict get $stub group] m4 [dict get $stub top]]
        lappend shapes [list [dict get $stub group] m2 [dict get $stub bottom]]
    }
    return $shapes
}

# ---------------------------------------------------------------------------
# Group order and limits
# ---------------------------------------------------------------------------

test caparray_order-four-groups {A B C D D C B A} -body {
    tokmere::caparray_order 4
} -result {1 2 3 4 4 3 2 1}

test caparray_order-at-minimum {2 groups pass} -body {
    tokmere::caparray_order 2
} -result {1 2 2 1}

test caparray_order-zero {0 groups fail as too few} -body {
    tokmere::caparray_order 0
} -returnCodes error -result "tokmere::caparray_order: groups 0 is below the minimum of 2"

test caparray_order-leading-zero-is-decimal {08 is 8, not octal} -body {
    llength [tokmere::caparray_order 08]
} -result 16

test caparray_plan-leading-zero-is-decimal {08 gives 18 columns} -body {
    dict get [tokmere::caparray_plan 08] columns
} -result 18

test caparray_order-below-minimum {1 group fails} -body {
    tokmere::caparray_order 1
} -returnCodes error -result "tokmere::caparray_order: groups 1 is below the minimum of 2"

test caparray_plan-below-minimum {plan of 1 group fails} -body {
    tokmere::caparray_plan 1
} -returnCodes error -match glob -result "*groups 1 is below the minimum of 2"

foreach {label groups} {
    letters      four
    suffix       4x
    empty        {}
    fraction     2.5
    negative     -2
    hexadecimal  0x4
    two-words    {2 2}
} {
    test caparray_order-rejects-$label "groups '$groups' fails" -body {
        tokmere::caparray_order $groups
    } -returnCodes error -result "tokmere::caparray_order: groups '$groups' is not a whole number"
}
unset label groups

# The checks come before any Magic command, so they run in plain tclsh
test capacitor_array-rejects-empty-name {empty name fails} -body {
    tokmere::capacitor_array {} 4
} -returnCodes error -result "tokmere::capacitor_array: '' is not a cell name"

test capacitor_array-rejects-spaced-name {name with a space fails} -body {
    tokmere::capacitor_array {tok caparray4} 4
} -returnCodes error -result "tokmere::capacitor_array: 'tok caparray4' is not a cell name"

test capacitor_array-rejects-one-group {tok_caparray1 fails before drawing} -body {
    tokmere::capacitor_array tok_caparray1 1
} -returnCodes error -match glob -result "*groups 1 is below the minimum of 2"

test capacitor_array-rejects-garbled-groups {groups 4x fails before drawing} -body {
    tokmere::capacitor_array tok_caparray4 4x
} -returnCodes error -match glob -result "*groups '4x' is not a whole number"

# ---------------------------------------------------------------------------
# Hand-computed plan of four groups
# ---------------------------------------------------------------------------

# From rules.tcl, mim.tcl and caparray.tcl, in um:
#   line pitch   width + max(m2.space, m4.space)   0.30 + 0.30      0.60
#   band         4 x 0.60 - 0.30                                    2.10
#   via2 tile    via2.size + 2 m2.via2.enclose      0.20 + 0.08     0.28
#   m2 top       plate - tile - space   0.60 - 0.28 - 0.30          0.02
#                above the core row's origin
#   band gap     one channel row   6.48 + 0.02 - 2.10 - (0.74 + 2.10)
#                                                      1.56, at least 1.00
#   grid         2 x 4 + 2 columns, 1 + 3 rows      64.80 x 25.92
#   core row     (1 + 1) x 6.48                                     12.96
test caparray_plan-hand-grid {four groups in one channel row} -body {
    set plan [tokmere::caparray_plan 4]
    lmap key {columns rows channel_rows core_y width height} {dict get $plan $key}
} -match numbers -result {10 4 1 12.96 64.80 25.92}

# Group g sits in columns g and 9 - g, so every centroid is the centre:
#   x   (g + 9 - g + 1) x 6.48 / 2   10 x 3.24                      32.40
#   y   12.96 + 6.48 / 2                                            16.20
test caparray_plan-centroids-at-centre {all four centroids at the centre} -body {
    set plan [tokmere::caparray_plan 4]
    concat {*}[lmap group {1 2 3 4} {dict get $plan centroids $group}]
} -match numbers -result {32.40 16.20 32.40 16.20 32.40 16.20 32.40 16.20}

# Group 1 in columns 1 and 8, unit centres 9.72 and 55.08:
#   top stubs    outward, 9.72 - 2.00 and 55.08 + 2.00    7.72   57.08
#   top line     0.15 past the stubs                      7.57 to 57.23
#                on the floor at 6.48 + 0.74              7.22 to 7.52
#   bottom stubs inward, 9.72 + 2.00 and 55.08 - 2.00    11.72   53.08
#   bottom line  0.14 + 0.045 past the stubs             11.535 to 53.265
#                slot 3, 12.96 + 0.02 - 3 x 0.60         10.88 to 11.18
test caparray_plan-hand-outer-lines {group 1 lines span the array} -body {
    set plan [tokmere::caparray_plan 4]
    concat [dict get $plan lines 1 top] [dict get $plan lines 1 bottom]
} -match numbers -result {7.57 7.22 57.23 7.52 11.535 10.88 53.265 11.18}

# Group 4 in columns 4 and 5, unit centres 29.16 and 35.64:
#   top line     27.16 - 0.15 to 37.64 + 0.15            27.01 to 37.79
#                slot 3 up, 7.22 + 3 x 0.60               9.02 to 9.32
#   bottom line  31.16 - 0.185 to 33.64 + 0.185          30.975 to 33.825
#                slot 0, 12.96 + 0.02                    12.68 to 12.98
test caparray_plan-hand-inner-lines {group 4 lines span the middle pair} -body {
    set plan [tokmere::caparray_plan 4]
    concat [dict get $plan lines 4 top] [dict get $plan lines 4 bottom]
} -match numbers -result {27.01 9.02 37.79 9.32 30.975 12.68 33.825 12.98}

# Left unit of group 1, core row at 12.96:
#   top stub     7.72 -+ 0.15, line foot 7.22 to 12.96 + 0.74 + 0.30    14.00
#   tab          11.72 -+ 0.165, 13.28 - 0.025 to 12.96 + 0.60 + 0.07   13.63
#   via2 tile    11.72 -+ 0.14, 12.96 + 0.60 - 0.28 to 12.96 + 0.60    13.56
#   bottom stub  11.72 -+ 0.185, line foot 10.88 to the tile's top
test caparray_plan-hand-outer-stubs {stubs of the first unit} -body {
    set stub [lindex [dict get [tokmere::caparray_plan 4] stubs] 0]
    concat [dict get $stub top] [dict get $stub tab] [dict get $stub via] [dict get $stub bottom]
} -match numbers -result {7.57 7.22 7.87 14.00  11.555 13.255 11.885 13.63
                          11.58 13.28 11.86 13.56  11.535 10.88 11.905 13.56}

# First bridge, between the dummies in columns 0 and 1 of row 0:
#   centre       6.48, 3.24; width via3.size + 2 m3.via3.enclose.end   0.38
#   metal 3      plate + rim / 2 either side, 0.60 + 0.07              0.67
#   metal 4      margin + rim / 2 either side, 0.74 + 0.07             0.81
#   via3 tile    0.20 + 2 x 0.06                                       0.32
test caparray_plan-hand-first-bridge {bridge in the gap of two dummies} -body {
    set bridge [lindex [dict get [tokmere::caparray_plan 4] bridges] 0]
    concat [dict get $bridge m3] [dict get $bridge m4] [dict get $bridge via]
} -match numbers -result {5.81 3.05 7.15 3.43  5.67 3.05 7.29 3.43  6.32 3.08 6.64 3.40}

# Ring of 2 x 10 + 2 x 2 units, each joined to the next
test caparray_plan-closed-ring {24 dummies and 24 bridges} -body {
    set plan [tokmere::caparray_plan 4]
    concat [llength [dict get $plan dummies]] [llength [dict get $plan bridges]] \
        [lindex [dict get $plan dummies] 0] [lindex [dict get $plan dummies] end]
} -match numbers -result {24 24 0.0 0.0 0.0 6.48}

# ---------------------------------------------------------------------------
# Channel height
# ---------------------------------------------------------------------------

# Five groups: band 5 x 0.60 - 0.30 = 2.70, and one row leaves
# 6.48 + 0.02 - 2.70 - (0.74 + 2.70) = 0.36 < 1.00, so two rows are needed
test caparray_plan-five-groups-two-rows {channel grows past one row} -body {
    set plan [tokmere::caparray_plan 5]
    lmap key {channel_rows rows core_y} {dict get $plan $key}
} -match numbers -result {2 5 19.44}

# ---------------------------------------------------------------------------
# Properties over several sizes
# ---------------------------------------------------------------------------

test caparray_plan-centroids-any-size {every centroid at the centre, 2 to 8 groups} -body {
    set off {}
    for {set groups 2} {$groups <= 8} {incr groups} {
        set plan [tokmere::caparray_plan $groups]
        set centre [list [expr {[dict get $plan width] / 2.0}] \
            [expr {[dict get $plan core_y] + [dict get $plan pitch] / 2.0}]]
        dict for {group centroid} [dict get $plan centroids] {
            if {![tokmere_tests::same_numbers $centre $centroid]} {
                lappend off $groups/$group
            }
        }
    }
    set off
} -result {}

# A shape may touch only its own group's shapes on the same metal
test caparray_plan-no-crossing-on-a-layer {2 to 8 groups} -body {
    set crossed {}
    for {set groups 2} {$groups <= 8} {incr groups} {
        set shapes [tokmere_tests::wiring [tokmere::caparray_plan $groups]]
        foreach shape $shapes {
            lassign $shape group layer box
            foreach other $shapes {
                lassign $other other_group other_layer other_box
                if {$group != $other_group && $layer eq $other_layer &&
                    [tokmere_tests::too_close $box $other_box [tokmere::rule $layer.space]]} {
                    lappend crossed $groups:$group/$other_group
                }
            }
        }
    }
    lsort -unique $crossed
} -result {}

# Top stubs lie outside their own bottom line, so no group adds overlap
# between its own terminals
test caparray_plan-top-stub-clear-of-own-bottom-line {2 to 8 groups} -body {
    set over {}
    for {set groups 2} {$groups <= 8} {incr groups} {
        set plan [tokmere::caparray_plan $groups]
        foreach stub [dict get $plan stubs] {
            set group [dict get $stub group]
            if {[tokmere_tests::too_close [dict get $stub top] \
                    [dict get $plan lines $group bottom] 0.0]} {
                lappend over $groups/$group
            }
        }
    }
    set over
} -result {}

# A tab is metal 3 beside other capacitors, so capm.11 applies to them all
test caparray_plan-tabs-clear-of-other-capm {2 to 8 groups} -body {
    set near {}
    for {set groups 2} {$groups <= 8} {incr groups} {
        set plan [tokmere::caparray_plan $groups]
        set unit [tokmere::mim_plan]
        set origins [concat [dict get $plan dummies] \
            [lmap unit_entry [dict get $plan units] {list [dict get $unit_entry x] [dict get $unit_entry y]}]]
        foreach stub [dict get $plan stubs] entry [dict get $plan units] {
            set own [list [dict get $entry x] [dict get $entry y]]
            foreach origin $origins {
                set capm [dict get [tokmere::mim_plates $unit {*}$origin] top]
                if {$origin ne $own && [tokmere_tests::too_close [dict get $stub tab] $capm \
                        [tokmere::rule m3.capm.space]]} {
                    lappend near $groups/[dict get $stub group]
                }
            }
        }
    }
    lsort -unique $near
} -result {}

# Top lines keep the wide-metal space of 0.40 um from every unit's top plate
test caparray_plan-top-lines-clear-of-plates {2 to 8 groups} -body {
    set near {}
    for {set groups 2} {$groups <= 8} {incr groups} {
        set plan [tokmere::caparray_plan $groups]
        set unit [tokmere::mim_plan]
        set origins [concat [dict get $plan dummies] \
            [lmap unit_entry [dict get $plan units] {list [dict get $unit_entry x] [dict get $unit_entry y]}]]
        dict for {group line} [dict get $plan lines] {
            foreach origin $origins {
                set plate [dict get [tokmere::mim_plates $unit {*}$origin] top]
                if {[tokmere_tests::too_close [dict get $line top] $plate 0.40]} {
                    lappend near $groups/$group
                }
            }
        }
    }
    lsort -unique $near
} -result {}

cleanupTests
