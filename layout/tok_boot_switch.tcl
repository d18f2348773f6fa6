# ===========================================================================
# tok_boot_switch.tcl  Bootstrapped read, output and reset switches
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]
source [file join $root design slice_params.tcl]

namespace eval boot {
    # Switch units of each cell by role. The read cell serves the flip
    # switches as well, so boot_flip_m must equal boot_read_m.
    variable widths [dict create \
        read   $tokmere::slice::boot_read_m \
        output $tokmere::slice::boot_out_m \
        reset  $tokmere::slice::boot_reset_m]
    variable length    0.15
    variable generator layout/tok_boot_switch.tcl

    # Boot capacitor in groups of two MiM units, and units of each
    # discharge device (MB2, MN8C and MN8)
    variable cap_groups [expr {$tokmere::slice::boot_cap_m / 2}]
    variable discharge  $tokmere::slice::boot_discharge_m

    # Metal-3 lines and metal-4 tracks are as wide as a tile's riser
    variable line_width  0.33
    variable plate_width 0.30
    variable track_pitch 0.80
    variable port_length 0.60

    # Reach of a wire past a via joint's centre, for the end enclosure
    variable overshoot   0.05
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

# MSW, body CB. Neighbouring units turn the same terminal to each other,
# so that no IN column faces an OUT column.
proc boot::switch_tile {name units} {
    set row [string range [string repeat ST $units] 0 [expr {$units - 1}]]
    return [boot::tile $name nfet [list D${row}D] {
        roles  {S {IN G OUT} T {OUT G IN} D {CB CB CB}}
        body   CB
        straps {IN OUT}
        buses  {G}
        left   {IN G}
        right  {OUT}
    } {IN G OUT CB}]
}

# The other devices on CB in two tiles, because one nfet unit holds at most
# three straps. They share the G riser between them.
proc boot::aux_tiles {} {
    variable discharge
    set outer [boot::tile tok_boot_aux_x nfet {DFSD} {
        roles  {F {X G CB} S {X ON CB} D {CB CB CB}}
        body   CB
        straps {X}
        buses  {G ON}
        left   {X ON}
        right  {G}
    } {X ON G CB}]
    set inner [boot::tile tok_boot_aux_g nfet DB[string repeat C $discharge]D {
        roles  {B {CB G IN} C {G VDD Y} D {CB CB CB}}
        body   CB
        straps {IN G Y}
        buses  {G VDD}
        left   {G}
        right  {IN Y VDD}
    } {G IN Y VDD CB}]
    return [list $outer $inner]
}

# MB2 and MN8, body VSS, with the discharge units each.
proc boot::substrate_tile {} {
    variable discharge
    set row D[string repeat M $discharge][string repeat N $discharge]D
    return [boot::tile tok_boot_substrate nfet $row {
        roles  {M {CB ONB VSS} N {Y ONB VSS} D {VSS VSS VSS}}
        body   VSS
        straps {CB Y}
        buses  {ONB}
        left   {Y CB}
        right  {ONB}
    } {CB Y ONB VSS}]
}

# MP1 and MP4, body CT.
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

# MP7, body VDD.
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

# Both auxiliary tiles as the core of the second isolated p-well. Ports IN
# G X ON Y VDD CB.
proc boot::aux_core {name} {
    variable generator
    lassign [boot::aux_tiles] outer_plan inner_plan
    set outer [tokmere::port_boxes tok_boot_aux_x]
    set inner [tokmere::port_boxes tok_boot_aux_g]

    # Inner G riser on the outer one
    set dx [expr {[lindex [dict get $outer G] 1] - [lindex [dict get $inner G] 1]}]

    tokmere::new_cell $name
    tokmere::instance tok_boot_aux_x outer 0.0 0.0
    tokmere::instance tok_boot_aux_g inner $dx 0.0

    # Ports, the rails joined across the riser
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
# Geometry
# ---------------------------------------------------------------------------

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

# Side of the pad on metal LAYER of a via stack from LOWER to UPPER.
proc boot::pad {lower upper layer} {
    return [lindex [lsearch -inline -index 0 [tokmere::via_stack_plan $lower $upper] $layer] 1]
}

# Height of a via stack on a metal-1 rail. The pad is taller than the rail,
# so its top is set flush with the rail's, and the rest hangs below it,
# where a tile has no other metal 1.
proc boot::rail_y {box upper} {
    return [expr {[lindex $box 3] - [boot::pad m1 $upper m1] / 2.0}]
}

# Height of the middle of a ring's upper edge. The ring's n-well frame
# reaches as far past the ring below as above.
proc boot::ring_top {facts dy} {
    lassign [dict get $facts box] - y0 - y1
    return [expr {$dy + $y1 + $y0 - $tokmere::ring_width / 2.0}]
}

# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------

# Vertical wire at x from y0 to y1 and past both ends by the overshoot.
proc boot::vertical {layer x y0 y1 {width {}}} {
    variable line_width
    variable overshoot
    if {$width eq {}} {
        set width $line_width
    }
    tokmere::wire $layer [list $x [expr {min($y0, $y1) - $overshoot}] \
                               $x [expr {max($y0, $y1) + $overshoot}]] $width
}

# Metal-4 track at y with a via joint onto the metal-3 line at each x.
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

# Metal-3 riser carried on to height y; returns its x.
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
# Floorplan
# ---------------------------------------------------------------------------

# Cells, origins and routing heights of a switch cell in top-cell um.
# Lower row: auxiliary ring, substrate tile, switch ring. Middle row:
# supply and top-plate tiles. Upper row: the capacitor.
proc boot::floorplan {ring} {
    variable track_pitch
    variable line_width
    variable plate_width
    variable overshoot
    set plan [dict create]
    foreach {key cell} [list aux tok_boot_aux_ring switch $ring substrate tok_boot_substrate \
                             supply tok_boot_supply plate tok_boot_top_plate capacitor tok_boot_cap] {
        dict set plan $key facts [boot::facts $cell]
        dict set plan $key cell $cell
    }
    set aux       [dict get $plan aux facts]
    set switch    [dict get $plan switch facts]
    set substrate [dict get $plan substrate facts]
    set supply    [dict get $plan supply facts]
    set plate     [dict get $plan plate facts]

    # A ring's box is its n-well frame, which reaches past its deep n-well.
    # The rings stand wider apart than their deep n-wells need where the
    # substrate tile's rail would come closer to a frame than an n-diffusion
    # may.
    set enclose   [tokmere::rule nwell.dnwell.enclose]
    lassign [dict get $substrate ports VSS] - units_x0 units_y0 units_x1 units_y1
    set rings_gap [expr {max([tokmere::rule dnwell.space] - 2 * $enclose, \
                             $units_x1 - $units_x0 + 2 * [tokmere::rule ndiff.nwell.space])}]

    # Rings, deep n-wells one spacing apart, rails in line
    lassign [dict get $aux box] x0 y0 x1 y1
    set aux_x     [expr {-$x0}]
    set aux_y     [expr {-$y0}]
    set aux_right [expr {$aux_x + $x1}]
    set aux_top   [expr {$aux_y + $y1}]
    lassign [dict get $switch box] x0 - - y1
    set switch_x    [tokmere::snap [expr {$aux_right + $rings_gap - $x0}] up]
    set switch_y    [expr {$aux_y + [lindex [dict get $aux ports CB] 2] \
                                  - [lindex [dict get $switch ports CB] 2]}]
    set switch_left [expr {$switch_x + $x0}]
    set switch_top  [expr {$switch_y + $y1}]
    dict set plan aux    origin [list $aux_x $aux_y]
    dict set plan switch origin [list $switch_x $switch_y]

    # Body wire as high as a rail, on the rail stacks' height
    lassign [boot::port $aux CB $aux_x $aux_y] - rail_y0 - rail_y1
    set rail_y [boot::rail_y [list 0 $rail_y0 0 $rail_y1] m3]
    dict set plan rail_y      $rail_y
    dict set plan rail_height [expr {$rail_y1 - $rail_y0}]
    set wire_top [expr {$rail_y + ($rail_y1 - $rail_y0) / 2.0}]

    # Substrate tile between the rings, its rail stack clear of the wire
    set hang [expr {$units_y1 - [boot::rail_y [list 0 $units_y0 0 $units_y1] m3] \
                    + [boot::pad m1 m3 m2] / 2.0}]
    set substrate_x [tokmere::snap [expr {($aux_right + $switch_left - $units_x1 - $units_x0) / 2.0}]]
    set substrate_y [tokmere::snap [expr {$wire_top + [tokmere::rule m2.space] + $hang - $units_y1}] up]
    dict set plan substrate origin [list $substrate_x $substrate_y]

    # Tracks from half a pitch above the row's highest riser
    set riser_top 0.0
    foreach key {aux switch substrate} {
        lassign [dict get $plan $key origin] dx dy
        dict for {port box} [dict get $plan $key facts ports] {
            if {[lindex $box 0] eq "metal3"} {
                set riser_top [expr {max($riser_top, [lindex $box 4] + $dy)}]
            }
        }
    }
    set y [tokmere::snap [expr {$riser_top + $track_pitch / 2.0}] up]
    foreach net {IN Y CB G X ON VDD} {
        dict set plan tracks $net $y
        set y [expr {$y + $track_pitch}]
    }

    # P-fet row, n-wells clear of both deep n-wells and of each other
    set row_y [expr {max($aux_top, $switch_top) + [tokmere::rule nwell.dnwell.space] - $enclose}]
    set row_y [tokmere::snap [expr {max($row_y, $y)}] up]
    lassign [boot::middle [lrange [dict get $supply ports ON] 1 end]] on_x
    lassign [dict get $supply box] - - supply_width supply_top
    set supply_x [tokmere::snap [expr {$line_width / 2.0 + $overshoot - $on_x}] up]
    set plate_x  [tokmere::snap [expr {$supply_x + $supply_width + [tokmere::rule nwell.space]}] up]
    dict set plan supply origin [list $supply_x $row_y]
    dict set plan plate  origin [list $plate_x  $row_y]
    set row_top [expr {$row_y + max($supply_top, [lindex [dict get $plate box] 3])}]

    # Capacitor with metal-2 joints under it. Metal 3 keeps 1.34 um from
    # the MiM, which lies inside a unit by the unit's margin.
    set joint_y [tokmere::snap [expr {$row_top + [tokmere::rule m2.space] \
                                      + $plate_width / 2.0 + $overshoot}] up]
    set cap_y   [tokmere::snap [expr {$joint_y + $line_width / 2.0 + $overshoot \
                                      + [tokmere::rule m3.capm.space] \
                                      - [dict get [tokmere::mim_plan] margin]}] up]
    dict set plan joint_y $joint_y
    dict set plan capacitor origin [list 0.0 $cap_y]
    return $plan
}

# Port box of a planned cell in top-cell um.
proc boot::at {plan key port} {
    lassign [dict get $plan $key origin] dx dy
    return [boot::port [dict get $plan $key facts] $port $dx $dy]
}

# ---------------------------------------------------------------------------
# Switch cell
# ---------------------------------------------------------------------------

# The only join of MSW's body to CB, from the switch rail at (x0, y) to
# the auxiliary rail at (x1, y). The planted fault of the stress row
# deletes this call and draws the switch ring with deep 0.
proc boot::body_wire {x0 x1 y width} {
    tokmere::via_stack $x0 $y m1 m2
    tokmere::wire m2 [list $x0 $y $x1 $y] $width
}

# Draw tok_boot_ROLE with a switch of the given units, on the shared cells
# drawn before. Ports IN OUT ON ONB VDD VSS.
proc boot::switch_cell {role units} {
    variable cap_groups
    variable plate_width
    variable line_width
    variable port_length
    variable overshoot
    variable length
    set name   tok_boot_$role
    set device tok_boot_msw_$role
    set ring   tok_boot_msw_ring_$role

    boot::switch_tile $device $units
    tokmere::guard_ring $ring $device ntap 1

    set plan      [boot::floorplan $ring]
    set tracks    [dict get $plan tracks]
    set rail_y    [dict get $plan rail_y]
    set joint_y   [dict get $plan joint_y]
    set n_pitch   [dict get [tokmere::finger_plan nfet $length] pitch]
    set p_pitch   [dict get [tokmere::finger_plan pfet $length] pitch]
    set rail_pad  [boot::pad m1 m3 m3]
    set line_pad3 [boot::pad m2 m4 m3]
    set line_pad4 [boot::pad m2 m4 m4]
    set m3_space  [tokmere::rule m3.space]
    set m4_space  [tokmere::rule m4.space]
    set half      [expr {$line_width / 2.0}]

    tokmere::new_cell $name
    foreach key {aux switch substrate supply plate capacitor} {
        tokmere::instance [dict get $plan $key cell] $key {*}[dict get $plan $key origin]
    }

    # Port stubs ending on the lower edge
    set edge_y [expr {$half + $overshoot}]
    set stubs [dict create]
    foreach {port key} {IN switch OUT switch ON aux ONB substrate} {
        dict set stubs $port [boot::extend [boot::at $plan $key $port] $edge_y]
    }

    # VDD from the ring under the auxiliary core's first unit
    lassign [boot::middle [boot::at $plan aux WELL]] - y
    set x [expr {[lindex [boot::at $plan aux CB] 0] + $n_pitch / 2.0}]
    tokmere::via_stack $x $y m1 m3
    boot::vertical m3 $x $y $edge_y
    dict set stubs VDD $x

    # VSS from the middle of the substrate rail
    set rail [boot::at $plan substrate VSS]
    lassign [boot::middle $rail] x
    set y [boot::rail_y $rail m3]
    tokmere::via_stack $x $y m1 m3
    boot::vertical m3 $x $y $edge_y
    dict set stubs VSS $x

    foreach port {IN OUT ON ONB VDD VSS} {
        set x [dict get $stubs $port]
        tokmere::pin $port m3 [expr {$x - $half}] 0.0 [expr {$x + $half}] $port_length
    }

    # CB: body wire, spine clear of the auxiliary IN riser
    set spine_x [expr {[lindex [boot::at $plan aux IN] 0] - $m3_space - $rail_pad / 2.0}]
    boot::body_wire [expr {[lindex [boot::at $plan switch CB] 0] + $n_pitch / 2.0}] \
        $spine_x $rail_y [dict get $plan rail_height]
    tokmere::via_stack $spine_x $rail_y m1 m3
    boot::vertical m3 $spine_x $rail_y [dict get $tracks CB]

    # CB: track to bottom lines, clear of the auxiliary VDD riser
    set cb_x [tokmere::snap [expr {[lindex [boot::at $plan aux VDD] 2] + $m3_space + $half}] up]
    set bottom1 [boot::middle [boot::at $plan capacitor BOT1]]
    set bottom_last [boot::middle [boot::at $plan capacitor BOT$cap_groups]]
    boot::vertical m3 $cb_x [dict get $tracks CB] $joint_y
    tokmere::via_joint $cb_x $joint_y m2 m3
    boot::vertical m2 $cb_x $joint_y [lindex $bottom1 1] $plate_width

    # CT: a stack on the first group's top line, between that line's outer
    # stub and the second group's line, and above the top-plate tile
    set unit [tokmere::mim_plan]
    lassign [dict get $plan capacitor origin] - cap_y
    lassign [boot::at $plan plate CT] plate_x0 - plate_x1
    set line_x0 [lindex [boot::at $plan capacitor TOP1] 0]
    set line_x1 [lindex [boot::at $plan capacitor TOP2] 0]
    set low  [expr {max($plate_x0 + $m3_space + $rail_pad / 2.0, \
                        $line_x0 + $tokmere::caparray_line_width + $m4_space + $line_pad4 / 2.0)}]
    set high [expr {min($plate_x1 - $m3_space - $rail_pad / 2.0, \
                        $line_x1 - $m4_space - $line_pad4 / 2.0)}]
    if {$low > $high} {
        error "boot::switch_cell: no room for CT between x = $low and $high um"
    }
    set ct_x [tokmere::snap [expr {($low + $high) / 2.0}]]

    # CT: stack's metal-3 pad 1.34 um above the dummy row's MiM
    set ct_y [tokmere::snap [expr {$cap_y + [dict get $unit pitch] - [dict get $unit margin] \
                                   + [tokmere::rule m3.capm.space] + $line_pad3 / 2.0}] up]
    set y [boot::rail_y [boot::at $plan plate CT] m3]
    tokmere::via_stack $ct_x $y m1 m3
    boot::vertical m3 $ct_x $y $joint_y
    tokmere::via_joint $ct_x $joint_y m2 m3
    boot::vertical m2 $ct_x $joint_y $ct_y $plate_width
    tokmere::via_stack $ct_x $ct_y m2 m4

    # Groups joined mid-channel, across the lines of the inner groups
    set top1 [boot::middle [boot::at $plan capacitor TOP1]]
    set top_last [boot::middle [boot::at $plan capacitor TOP$cap_groups]]
    lassign [boot::middle [dict get $plan capacitor facts box]] x
    tokmere::wire m4 [list $x [lindex $top1 1] $x [lindex $top_last 1]] $plate_width
    tokmere::wire m2 [list $x [lindex $bottom1 1] $x [lindex $bottom_last 1]] $plate_width

    # VDD: dummies, through the first bridge, which is wide enough for via2
    lassign [boot::middle [boot::at $plan capacitor DUM]] dummy_x dummy_y
    tokmere::via_joint $dummy_x $dummy_y m2 m3
    boot::vertical m2 $dummy_x $dummy_y $joint_y $plate_width
    tokmere::via_joint $dummy_x $joint_y m2 m3
    boot::vertical m3 $dummy_x $joint_y [dict get $tracks VDD]

    # VDD: supply rail under its last dummy
    set rail [boot::at $plan supply VDD]
    set supply_x [expr {[lindex $rail 2] - $p_pitch / 2.0}]
    set y [boot::rail_y $rail m3]
    tokmere::via_stack $supply_x $y m1 m3
    boot::vertical m3 $supply_x $y [dict get $tracks VDD]

    # VDD: upper edges of both rings
    set aux_x [expr {([lindex [boot::at $plan aux G] 2] + $spine_x) / 2.0}]
    lassign [boot::at $plan switch CB] x0 - x1
    set switch_x [expr {($x0 + $x1) / 2.0}]
    foreach key {aux switch} x [list $aux_x $switch_x] {
        set y [boot::ring_top [dict get $plan $key facts] [lindex [dict get $plan $key origin] 1]]
        tokmere::via_stack $x $y m1 m3
        boot::vertical m3 $x $y [dict get $tracks VDD]
    }

    # Tracks
    set joints [dict create CB [list $spine_x $cb_x] VDD [list $dummy_x $supply_x $aux_x $switch_x]]
    foreach {key ports} {
        aux       {IN Y G X ON VDD}
        switch    {IN G}
        substrate {Y CB}
        supply    {X ON}
        plate     {G X VDD}
    } {
        foreach port $ports {
            dict lappend joints $port [boot::extend [boot::at $plan $key $port] [dict get $tracks $port]]
        }
    }
    dict for {net y} $tracks {
        boot::track $y [dict get $joints $net]
    }

    tokmere::save_cell $name [file join $tokmere::build_folder mag]
    return $name
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc boot::build {} {
    variable widths
    variable cap_groups
    if {$tokmere::slice::boot_cap_m % 2 != 0} {
        error "boot_cap_m = $tokmere::slice::boot_cap_m is not a whole number of groups of two"
    }
    if {$tokmere::slice::boot_flip_m != $tokmere::slice::boot_read_m} {
        error "boot_flip_m = $tokmere::slice::boot_flip_m differs from boot_read_m =\
               $tokmere::slice::boot_read_m, and one cell serves both"
    }
    if {$tokmere::slice::boot_aux_m != 1} {
        error "boot_aux_m = $tokmere::slice::boot_aux_m, and the auxiliary tiles hold one unit a device"
    }
    boot::aux_core tok_boot_aux
    tokmere::guard_ring tok_boot_aux_ring tok_boot_aux ntap 1
    boot::substrate_tile
    boot::supply_tile
    boot::top_plate_tile
    tokmere::capacitor_array tok_boot_cap $cap_groups
    dict for {role units} $widths {
        puts "switch: [boot::switch_cell $role $units]"
    }
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {boot::build} message]} {
    puts stderr "tok_boot_switch.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
