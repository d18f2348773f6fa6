# ===========================================================================
# route.test  Via stacks and wire boxes of block routing
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# tokmere::via_stack_plan
# ---------------------------------------------------------------------------

# via1 0.15 with end enclosure 0.085 on both metals, tile 0.15 + 2 x 0.055
test via_stack_plan-one-level {m1 to m2 pads and one via1 tile} -body {
    set sides {}
    foreach square [tokmere::via_stack_plan m1 m2] {
        lappend sides [lindex $square 1]
    }
    list [lmap square [tokmere::via_stack_plan m1 m2] {lindex $square 0}] $sides
} -match glob -result {{m1 m2 via1} {0.32* 0.32* 0.26*}}

# The m2 pad takes via2's end enclosure, 0.2 + 2 x 0.085, over via1's 0.32
test via_stack_plan-shared-pad {m2 pad of m1 to m3 is the larger of its two vias} -body {
    set plan [tokmere::via_stack_plan m1 m3]
    set side [lindex [lsearch -inline -index 0 $plan m2] 1]
    expr {abs($side - 0.37) < 1e-9}
} -result 1

test via_stack_plan-three-levels {m1 to m4 holds four pads and three tiles} -body {
    lmap square [tokmere::via_stack_plan m1 m4] {lindex $square 0}
} -result {m1 m2 m3 m4 via1 via2 via3}

# A pass-through m3 pad of 0.38 um would break met3.6, 0.24 um2
test via_stack_plan-minimum-area {m3 pad of m1 to m4 grows to 0.49 um} -body {
    set plan [tokmere::via_stack_plan m1 m4]
    lindex [lsearch -inline -index 0 $plan m3] 1
} -match numbers -result 0.49

test via_stack_plan-upper-not-above {m3 to m2 fails} -body {
    tokmere::via_stack_plan m3 m2
} -returnCodes error -result {tokmere::via_stack_plan: m2 is not above m3}

test via_stack_plan-unknown-layer {m7 fails} -body {
    tokmere::via_stack_plan m1 m7
} -returnCodes error -result {tokmere: layer 'm7' is not one of m1 m2 m3 m4}

# ---------------------------------------------------------------------------
# tokmere::via_joint_tile
# ---------------------------------------------------------------------------

# Cut with the lower metal's enclosure on every side, no pads
test via_joint_tile-each-level {via1 0.26, via2 0.28, via3 0.32} -body {
    set sides {}
    foreach {lower upper} {m1 m2 m2 m3 m3 m4} {
        lappend sides {*}[tokmere::via_joint_tile $lower $upper]
    }
    set sides
} -match glob -result {via1 0.26* via2 0.28* via3 0.32*}

test via_joint_tile-two-levels {m2 to m4 fails} -body {
    tokmere::via_joint_tile m2 m4
} -returnCodes error -result {tokmere::via_joint_tile: m4 is not the metal above m2}

test via_joint_tile-reversed {m4 to m3 fails} -body {
    tokmere::via_joint_tile m4 m3
} -returnCodes error -result {tokmere::via_joint_tile: m3 is not the metal above m4}

test via_joint_tile-unknown-layer {m5 fails} -body {
    tokmere::via_joint_tile m4 m5
} -returnCodes error -result {tokmere: layer 'm5' is not one of m1 m2 m3 m4}

# ---------------------------------------------------------------------------
# tokmere::wire_box
# ---------------------------------------------------------------------------

test wire_box-horizontal {half width past both ends, either order} -body {
    concat [tokmere::wire_box 0 1 2 1 0.3] [tokmere::wire_box 2 1 0 1 0.3]
} -match numbers -result {-0.15 0.85 2.15 1.15 -0.15 0.85 2.15 1.15}

test wire_box-vertical {vertical leg} -body {
    tokmere::wire_box 1 3 1 0 0.2
} -match numbers -result {0.9 -0.1 1.1 3.1}

test wire_box-diagonal {a diagonal leg fails} -body {
    tokmere::wire_box 0 0 1 1 0.3
} -returnCodes error -result {tokmere::wire_box: (0, 0) to (1, 1) is neither horizontal nor vertical}

test wire_box-zero-width {a width of zero fails} -body {
    tokmere::wire_box 0 0 1 0 0
} -returnCodes error -result {tokmere::wire_box: width '0' is not a positive length}

test wire_box-garbled-width {a width that is no number fails} -body {
    tokmere::wire_box 0 0 1 0 wide
} -returnCodes error -result {tokmere::wire_box: width 'wide' is not a positive length}

# ---------------------------------------------------------------------------
# tokmere::moved_port and tokmere::label_ports
# ---------------------------------------------------------------------------

test moved_port-shift {box moved, layer kept} -body {
    set box [tokmere::moved_port {A {m2 0.1 0.2 0.3 1.0}} A 2 -0.5]
    list [lindex $box 0] [tokmere_tests::same_numbers {2.1 -0.3 2.3 0.5} [lrange $box 1 end]]
} -result {m2 1}

test moved_port-missing {a port not in the boxes fails} -body {
    tokmere::moved_port {A {m2 0 0 1 1}} B 0 0
} -returnCodes error -result {tokmere::moved_port: no port B among A}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

test label_ports-missing {an order without a box's port fails} -body {
    tokmere::label_ports {VG} {VG {m4 0 0 1 1} OUT {m2 0 0 1 1}}
} -returnCodes error -match glob -result "tokmere::label_ports: order 'VG' does not name*"

test label_ports-twice {a port named twice fails} -body {
    tokmere::label_ports {VG VG OUT} {VG {m4 0 0 1 1} OUT {m2 0 0 1 1}}
} -returnCodes error -match glob -result "tokmere::label_ports: order 'VG VG OUT' does not name*"

test label_ports-unknown {a port with no box fails} -body {
    tokmere::label_ports {VG SOUT} {VG {m4 0 0 1 1} OUT {m2 0 0 1 1}}
} -returnCodes error -match glob -result "tokmere::label_ports: order 'VG SOUT' does not name*"

cleanupTests
