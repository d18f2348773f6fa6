# ===========================================================================
# tok_boot_switch.tcl  Bootstrapped switches of 3, 8 and 9 units
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]

namespace eval boot {
    # Switch widths in nfet units: read and flip, output, output reset
    variable widths {3 8 9}
    variable length 0.15
    variable generator layout/tok_boot_switch.tcl
}

# ---------------------------------------------------------------------------
# Tiles
# ---------------------------------------------------------------------------

# Plan and draw one tile, write its subcircuit and return its plan.
proc boot::tile {name family rows nets ports} {
    variable length
    variable generator
    set plan [tokmere::tile_plan $family $length $rows $nets]
    tokmere::draw_tile $name $plan $ports
    tokmere::finish_cell $name $generator [tokmere::tile_devices $plan]
    return $plan
}

# Switch device MSW, body CB, for the isolated p-well of its own ring.
proc boot::switch_tile {name units} {
    return [boot::tile $name nfet [list D[string repeat S $units]D] {
        roles  {S {IN G OUT} D {CB CB CB}}
        body   CB
        straps {IN OUT}
        buses  {G}
        left   {IN G}
        right  {OUT}
    } {IN G OUT CB}]
}

# The other devices on CB, in two tiles that share the G riser between
# them, because one nfet unit holds at most three straps.
proc boot::drive_tiles {} {
    set outer [boot::tile tok_boot_aux_x nfet {DFSD} {
        roles  {F {X G CB} S {X ON CB} D {CB CB CB}}
        body   CB
        straps {X}
        buses  {G ON}
        left   {X ON}
        right  {G}
    } {X ON G CB}]
    set inner [boot::tile tok_boot_aux_g nfet {DBCD} {
        roles  {B {CB G IN} C {G VDD Y} D {CB CB CB}}
        body   CB
        straps {IN G Y}
        buses  {G VDD}
        left   {G}
        right  {IN Y VDD}
    } {G IN Y VDD CB}]
    return [list $outer $inner]
}

# MB2 and MN8 in the substrate, body VSS.
proc boot::substrate_tile {} {
    return [boot::tile tok_boot_substrate nfet {DMND} {
        roles  {M {CB ONB VSS} N {Y ONB VSS} D {VSS VSS VSS}}
        body   VSS
        straps {CB Y}
        buses  {ONB}
        left   {Y CB}
        right  {ONB}
    } {CB Y ONB VSS}]
}

# MP1 and MP4 in the n-well on CT.
proc boot::top_plate_tile {} {
    return [boot::tile tok_boot_top_plate pfet {DPQD} {
        roles  {P {CT G VDD} Q {G X CT} D {CT CT CT}}
        body   CT
        straps {G VDD}
        buses  {G X}
        left   {G X}
        right  {VDD}
    } {G X VDD CT}]
}

# MP7 in a VDD n-well.
proc boot::supply_tile {} {
    return [boot::tile tok_boot_supply pfet {DRD} {
        roles  {R {X ON VDD} D {VDD VDD VDD}}
        body   VDD
        straps {X}
        buses  {ON}
        left   {X ON}
        right  {}
    } {X ON VDD}]
}

# ---------------------------------------------------------------------------
# Drive core
# ---------------------------------------------------------------------------

# Both drive tiles as one core for the second isolated p-well. Ports IN G X
# ON Y VDD CB.
proc boot::drive_core {name} {
    variable generator
    lassign [boot::drive_tiles] outer_plan inner_plan
    set outer [tokmere::port_boxes tok_boot_aux_x]
    set inner [tokmere::port_boxes tok_boot_aux_g]

    # The inner tile's G riser lies on the outer tile's
    set dx [expr {[lindex [dict get $outer G] 1] - [lindex [dict get $inner G] 1]}]

    tokmere::new_cell $name
    tokmere::instance tok_boot_aux_x outer 0.0 0.0
    tokmere::instance tok_boot_aux_g inner $dx 0.0

    # Ports on the risers, and on the rail joined across the riser gap
    foreach {port boxes shift} [list IN $inner $dx G $outer 0.0 X $outer 0.0 ON $outer 0.0 \
                                     Y $inner $dx VDD $inner $dx] {
        lassign [dict get $boxes $port] layer x0 y0 x1 y1
        tokmere::pin $port $layer [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1
    }
    lassign [dict get $outer CB] layer x0 y0
    lassign [dict get $inner CB] layer - - x1 y1
    tokmere::pin CB $layer $x0 $y0 [expr {$x1 + $dx}] $y1

    set lines {}
    foreach plan [list $outer_plan $inner_plan] prefix {XMX XMG} {
        foreach line [tokmere::tile_devices $plan] {
            lappend lines [regsub {^XM} $line $prefix]
        }
    }
    tokmere::finish_cell $name $generator $lines
    return $name
}

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

namespace eval boot {
    # Vertical wires on metal 3 and tracks on metal 4 are as wide as a
    # tile's riser; metal 2 carries the plates' nets under the dummy row
    variable line_width  0.33
    variable plate_width 0.30
    variable track_pitch 0.80

    # Wires reach this far past a via joint's centre, for the end enclosure
    variable overshoot   0.05
}

# Bounding box and port boxes of a drawn cell, in its own um.
proc boot::facts {cell} {
    set facts [tokmere::core_facts $cell]
    set ports [dict create]
    foreach port [dict get $facts ports] {
        lassign $port name layer x0 y0 x1 y1
        dict set ports $name [list $layer $x0 $y0 $x1 $y1]
    }
    return [dict create box [dict get $facts box] ports $ports]
}

# Port box of a placed cell in top-cell um, as x0 y0 x1 y1.
proc boot::port {facts name dx dy} {
    lassign [dict get $facts ports $name] - x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc boot::middle {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Vertical wire from y0 to y1 at x, past both ends by the overshoot.
proc boot::vertical {layer x y0 y1 {width {}}} {
    variable line_width
    variable overshoot
    if {$width eq {}} {
        set width $line_width
    }
    tokmere::wire $layer [list $x [expr {min($y0, $y1) - $overshoot}] \
                               $x [expr {max($y0, $y1) + $overshoot}]] $width
}

# Metal-4 track at y with a via joint onto each metal-3 line at the given x.
proc boot::track {y xs} {
    variable line_width
    variable overshoot
    set xs [lsort -real $xs]
    tokmere::wire m4 [list [expr {[lindex $xs 0] - $overshoot}] $y \
                           [expr {[lindex $xs end] + $overshoot}] $y] $line_width
    foreach x $xs {
        tokmere::via_joint $x $y m3 m4
    }
}

# Height of a via stack on a metal-1 rail. Its metal-1 pad is taller than
# the rail, so the pad's top is flush with the rail's and the rest hangs
# below, where the tile has no other metal 1.
proc boot::rail_y {box upper} {
    set pad [lindex [lsearch -inline -index 0 [tokmere::via_stack_plan m1 $upper] m1] 1]
    return [expr {[lindex $box 3] - $pad / 2.0}]
}

# Height of the middle of a ring's upper edge, from the ring's box, whose
# n-well frame reaches as far past the ring below as above.
proc boot::ring_top {facts dy} {
    lassign [dict get $facts box] - y0 - y1
    return [expr {$dy + $y1 + $y0 - $tokmere::ring_width / 2.0}]
}

# Riser of a placed cell carried on metal 3 to the given y, where a track
# or a port stub takes it.
proc boot::extend {box y} {
    lassign $box x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    if {$y > $y1} {
        boot::vertical m3 $x $y1 $y
    } elseif {$y < $y0} {
        boot::vertical m3 $x $y0 $y
    }
    return $x
}

# ---------------------------------------------------------------------------
# Switch cell
# ---------------------------------------------------------------------------

# MSW's body joins CB by this one wire between the two rings, from the
# switch rail at (x0, y) to the drive rail at (x1, y). The planted fault of
# the stress row removes it and draws the switch ring without deep n-well.
proc boot::body_wire {x0 x1 y width} {
    tokmere::via_stack $x0 $y m1 m2
    tokmere::wire m2 [list $x0 $y $x1 $y] $width
}

# Draw tok_boot_switch_wN around a switch of the given units. The shared
# cells (drive ring, substrate, supply and top-plate tiles, capacitor) must
# be drawn already. Ports IN OUT ON ONB VDD VSS.
proc boot::switch_cell {units} {
    variable track_pitch
    variable plate_width
    variable line_width
    set name   tok_boot_switch_w$units
    set device tok_boot_msw_w$units
    set ring   tok_boot_msw_ring_w$units

    boot::switch_tile $device $units
    tokmere::guard_ring $ring $device ntap 1

    set drive     [boot::facts tok_boot_aux_ring]
    set switch    [boot::facts $ring]
    set substrate [boot::facts tok_boot_substrate]
    set supply    [boot::facts tok_boot_supply]
    set plate     [boot::facts tok_boot_top_plate]
    set capacitor [boot::facts tok_boot_cap]

    # Row of the rings: deep n-wells one spacing apart, rails in line. A
    # ring's box is its n-well frame, which reaches past the deep n-well.
    set rings_gap [expr {[tokmere::rule dnwell.space] - 2 * [tokmere::rule nwell.dnwell.enclose]}]
    lassign [dict get $drive box] box_x0 box_y0 drive_x1 drive_y1
    set drive_x [expr {-$box_x0}]
    set drive_y [expr {-$box_y0}]
    set drive_right [expr {$drive_x + $drive_x1}]
    lassign [dict get $switch box] box_x0 - switch_x1 switch_y1
    set switch_x [tokmere::snap [expr {$drive_right + $rings_gap - $box_x0}] up]
    set switch_y [expr {$drive_y + [lindex [dict get $drive ports CB] 2] \
                                 - [lindex [dict get $switch ports CB] 2]}]
    set switch_left [expr {$switch_x + $box_x0}]
    lassign [boot::port $drive CB $drive_x $drive_y] drive_rail_x0 rail_y0 drive_rail_x1 rail_y1
    lassign [boot::port $switch CB $switch_x $switch_y] switch_rail_x0
    set rail_y [boot::rail_y [list 0 $rail_y0 0 $rail_y1] m3]

    # Substrate tile between the rings, its rail clear of the body wire
    set unit_pitch [dict get [tokmere::finger_plan nfet 0.15] pitch]
    set units_width [expr {4 * $unit_pitch}]
    set substrate_x [tokmere::snap [expr {($drive_right + $switch_left - $units_width) / 2.0}]]
    set substrate_y [tokmere::snap [expr {$rail_y1 + [tokmere::rule m2.space] + 0.06}] up]

    # Tracks above the risers of the row, lowest first
    set riser_top 0.0
    foreach {facts dx dy} [list $drive $drive_x $drive_y $switch $switch_x $switch_y \
                                $substrate $substrate_x $substrate_y] {
        dict for {port box} [dict get $facts ports] {
            if {[lindex $box 0] eq "metal3"} {
                set riser_top [expr {max($riser_top, [lindex $box 4] + $dy)}]
            }
        }
    }
    set tracks [dict create]
    set y [tokmere::snap [expr {$riser_top + 0.4}] up]
    foreach net {IN Y CB G X ON VDD} {
        dict set tracks $net $y
        set y [expr {$y + $track_pitch}]
    }

    # Row of the p-fets: n-wells clear of both deep n-wells and of each other
    set row_y [expr {max($drive_y1 + $drive_y, $switch_y1 + $switch_y) \
                     + [tokmere::rule nwell.dnwell.space] - [tokmere::rule nwell.dnwell.enclose]}]
    set row_y [tokmere::snap [expr {max($row_y, $y)}] up]
    set supply_x 1.2
    set supply_width [expr {[lindex [dict get $supply box] 2]}]
    set plate_x [expr {ceil(($supply_x + $supply_width + [tokmere::rule nwell.space]) * 10) / 10.0}]
    set row_top [expr {$row_y + max([lindex [dict get $supply box] 3], [lindex [dict get $plate box] 3])}]

    # Capacitor above, joints to metal 2 under its dummy row. Metal 3 keeps
    # 1.34 um from the MiM, which lies inside each unit by its margin.
    set unit    [tokmere::mim_plan]
    set joint_y [tokmere::snap [expr {$row_top + 0.4}]]
    set cap_y   [tokmere::snap [expr {$joint_y + $line_width / 2.0 + $boot::overshoot \
                                      + [tokmere::rule m3.capm.space] - [dict get $unit margin]}] up]
    set cap_x    0.0

    tokmere::new_cell $name
    tokmere::instance tok_boot_aux_ring drive     $drive_x     $drive_y
    tokmere::instance $ring               switch    $switch_x    $switch_y
    tokmere::instance tok_boot_substrate  substrate $substrate_x $substrate_y
    tokmere::instance tok_boot_supply     supply    $supply_x    $row_y
    tokmere::instance tok_boot_top_plate  plate     $plate_x     $row_y
    tokmere::instance tok_boot_cap        capacitor $cap_x       $cap_y

    # Ports at the lower edge, on metal 3 stubs
    set stubs [dict create]
    dict set stubs IN  [boot::extend [boot::port $switch IN $switch_x $switch_y] 0.0]
    dict set stubs OUT [boot::extend [boot::port $switch OUT $switch_x $switch_y] 0.0]
    dict set stubs ON  [boot::extend [boot::port $drive ON $drive_x $drive_y] 0.0]
    dict set stubs ONB [boot::extend [boot::port $substrate ONB $substrate_x $substrate_y] 0.0]

    # VDD from the drive ring's lower edge, VSS from the substrate rail
    lassign [boot::middle [boot::port $drive WELL $drive_x $drive_y]] - ring_y
    set x [expr {[lindex [boot::middle [boot::port $drive X $drive_x $drive_y]] 0] + 0.9}]
    tokmere::via_stack $x $ring_y m1 m3
    boot::vertical m3 $x $ring_y 0.0
    dict set stubs VDD $x
    set rail [boot::port $substrate VSS $substrate_x $substrate_y]
    lassign [boot::middle $rail] x
    set y [boot::rail_y $rail m3]
    tokmere::via_stack $x $y m1 m3
    boot::vertical m3 $x $y 0.0
    dict set stubs VSS $x

    set half [expr {$line_width / 2.0}]
    foreach port {IN OUT ON ONB VDD VSS} {
        set x [dict get $stubs $port]
        tokmere::pin $port m3 [expr {$x - $half}] 0.0 [expr {$x + $half}] 0.6
    }

    # Body wire, and CB up from the drive rail
    set spine_x [expr {$drive_rail_x1 - 0.66}]
    boot::body_wire [expr {$switch_rail_x0 + $unit_pitch / 2.0}] $spine_x $rail_y [expr {$rail_y1 - $rail_y0}]
    tokmere::via_stack $spine_x $rail_y m1 m3
    boot::vertical m3 $spine_x $rail_y [dict get $tracks CB]

    # Rail stacks of the p-fet tiles
    set supply_rail_y [boot::rail_y [boot::port $supply VDD $supply_x $row_y] m3]
    set supply_vdd_x [expr {$supply_x + $supply_width - 0.54}]
    tokmere::via_stack $supply_vdd_x $supply_rail_y m1 m3
    boot::vertical m3 $supply_vdd_x $supply_rail_y [dict get $tracks VDD]
    set plate_rail_y [boot::rail_y [boot::port $plate CT $plate_x $row_y] m3]
    set plate_ct_x [expr {$plate_x + 3.0}]
    tokmere::via_stack $plate_ct_x $plate_rail_y m1 m3
    boot::vertical m3 $plate_ct_x $plate_rail_y $joint_y

    # Ring drops to VDD
    set drive_top  [boot::ring_top $drive $drive_y]
    set switch_top [boot::ring_top $switch $switch_y]
    set drive_drop_x [expr {$spine_x - 1.4}]
    set switch_drop_x [expr {($switch_left + $switch_x + $switch_x1) / 2.0}]
    foreach x [list $drive_drop_x $switch_drop_x] y [list $drive_top $switch_top] {
        tokmere::via_stack $x $y m1 m3
        boot::vertical m3 $x $y [dict get $tracks VDD]
    }

    # Capacitor groups joined, dummies to VDD
    set top1 [boot::port $capacitor TOP1 $cap_x $cap_y]
    set top2 [boot::port $capacitor TOP2 $cap_x $cap_y]
    set bottom1 [boot::port $capacitor BOT1 $cap_x $cap_y]
    set bottom2 [boot::port $capacitor BOT2 $cap_x $cap_y]
    set centre_x [expr {$cap_x + [lindex [boot::middle [dict get $capacitor box]] 0]}]
    tokmere::wire m4 [list $centre_x [lindex [boot::middle $top1] 1] $centre_x [lindex [boot::middle $top2] 1]] $plate_width
    tokmere::wire m2 [list $centre_x [lindex [boot::middle $bottom1] 1] $centre_x [lindex [boot::middle $bottom2] 1]] $plate_width
    lassign [boot::middle [boot::port $capacitor DUM $cap_x $cap_y]] dummy_x dummy_y
    tokmere::via_joint $dummy_x $dummy_y m2 m3
    boot::vertical m2 $dummy_x $dummy_y $joint_y $plate_width
    tokmere::via_joint $dummy_x $joint_y m2 m3
    boot::vertical m3 $dummy_x $joint_y [dict get $tracks VDD]

    # CT from the top-plate rail to the top lines
    # The stack's metal-3 pad keeps 1.34 um from the dummy row's MiM
    set pad [lindex [lsearch -inline -index 0 [tokmere::via_stack_plan m2 m4] m3] 1]
    set top_y [tokmere::snap [expr {$cap_y + [dict get $unit pitch] - [dict get $unit margin] \
                                    + [tokmere::rule m3.capm.space] + $pad / 2.0}] up]
    tokmere::via_joint $plate_ct_x $joint_y m2 m3
    boot::vertical m2 $plate_ct_x $joint_y $top_y $plate_width
    tokmere::via_stack $plate_ct_x $top_y m2 m4

    # CB from its track to the bottom lines
    set drive_vdd [boot::port $drive VDD $drive_x $drive_y]
    set cb_x [expr {[lindex $drive_vdd 2] + 0.55}]
    boot::vertical m3 $cb_x [dict get $tracks CB] $joint_y
    tokmere::via_joint $cb_x $joint_y m2 m3
    boot::vertical m2 $cb_x $joint_y [lindex [boot::middle $bottom1] 1] $plate_width

    # Tracks
    set risers [dict create]
    foreach {facts dx dy port net} [list \
        $drive $drive_x $drive_y IN IN   $switch $switch_x $switch_y IN IN \
        $drive $drive_x $drive_y Y Y     $substrate $substrate_x $substrate_y Y Y \
        $substrate $substrate_x $substrate_y CB CB \
        $drive $drive_x $drive_y G G     $switch $switch_x $switch_y G G \
        $plate $plate_x $row_y G G \
        $drive $drive_x $drive_y X X     $supply $supply_x $row_y X X \
        $plate $plate_x $row_y X X \
        $drive $drive_x $drive_y ON ON   $supply $supply_x $row_y ON ON \
        $drive $drive_x $drive_y VDD VDD $plate $plate_x $row_y VDD VDD] {
        dict lappend risers $net [boot::extend [boot::port $facts $port $dx $dy] [dict get $tracks $net]]
    }
    dict lappend risers CB $spine_x $cb_x
    dict lappend risers VDD $supply_vdd_x $drive_drop_x $switch_drop_x $dummy_x
    dict for {net y} $tracks {
        boot::track $y [dict get $risers $net]
    }

    tokmere::save_cell $name [file join $tokmere::build_folder mag]
    return $name
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc boot::build {} {
    variable widths
    boot::drive_core tok_boot_aux
    tokmere::guard_ring tok_boot_aux_ring tok_boot_aux ntap 1
    boot::substrate_tile
    boot::supply_tile
    boot::top_plate_tile
    tokmere::capacitor_array tok_boot_cap 2
    foreach units $widths {
        puts "switch: [boot::switch_cell $units]"
    }
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {boot::build} message]} {
    puts stderr "tok_boot_switch.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
