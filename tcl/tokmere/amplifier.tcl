# ===========================================================================
# amplifier.tcl  Telescopic inverter amplifier with level-shift capacitors
# ===========================================================================

namespace eval tokmere {
    # Size fields of an amplifier, as named in design/slice_params.tcl
    variable amplifier_fields {nin_m nin_l ncas_m ncas_l pcas_m pcas_l pin_m pin_l cls_m}

    # Refresh gates are single switch units at the thin-oxide minimum length
    variable amplifier_switch_length 0.15

    # Space from the nfet tile's OUT riser to the first switch, whose A
    # column is GN
    variable amplifier_out_space 2.0

    # Ports of the amplifier in the order of the cell contract
    variable amplifier_ports {VG OUT VBN VBNC VBPC REFRESH REFRESHB VDD VSS}
}

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

# Sizes of one amplifier from the sizing variables PREFIX_nin_m and so on in
# namespace tokmere::slice, which design/slice_params.tcl sets.
proc tokmere::slice_amplifier_sizes {prefix} {
    variable amplifier_fields
    set sizes [dict create]
    foreach field $amplifier_fields {
        set variable ::tokmere::slice::${prefix}_$field
        if {![info exists $variable]} {
            error "tokmere::slice_amplifier_sizes: no sizing variable ${prefix}_$field"
        }
        dict set sizes $field [set $variable]
    }
    return $sizes
}

# Sizes checked: unit counts are positive integers, the level-shift count
# is even, and the units of one tile share one length.
proc tokmere::amplifier_sizes {sizes} {
    variable amplifier_fields
    if {[catch {dict size $sizes}]} {
        error "tokmere::amplifier_sizes: sizes '$sizes' are not a dict"
    }
    foreach field $amplifier_fields {
        if {![dict exists $sizes $field]} {
            error "tokmere::amplifier_sizes: no size $field"
        }
        set value [dict get $sizes $field]
        if {[string match *_m $field]} {
            if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                error "tokmere::amplifier_sizes: $field '$value' is not a positive integer"
            }
            dict set sizes $field [scan $value %d]
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "tokmere::amplifier_sizes: $field '$value' is not a positive length"
        }
    }

    # CLN and CLP take alternate groups of two units each
    set count [dict get $sizes cls_m]
    if {$count % 2 == 1} {
        error "tokmere::amplifier_sizes: cls_m $count is odd, and each level-shift\
               capacitor takes whole groups of two units"
    }
    foreach {first second} {nin_l ncas_l pin_l pcas_l} {
        if {abs([dict get $sizes $first] - [dict get $sizes $second]) > 1e-9} {
            error "tokmere::amplifier_sizes: $first [dict get $sizes $first] and\
                   $second [dict get $sizes $second] differ, and one tile has one length"
        }
    }
    return $sizes
}

# ---------------------------------------------------------------------------
# Tiles
# ---------------------------------------------------------------------------

# Row of input units A and cascode units C with a dummy D at each end, the
# inputs together at the end of the row named by side (left or right) and
# the cascodes at the other. Grouped so, no input gate stands beside a
# cascode drain on the output but the one at the boundary, which keeps the
# output's coupling to the gate off the level-shift capacitors.
proc tokmere::amplifier_row {inputs cascodes side} {
    foreach {label count} [list input $inputs cascode $cascodes] {
        if {![string is integer -strict $count] || $count < 1} {
            error "tokmere::amplifier_row: $label count '$count' is not a positive integer"
        }
    }
    set a [string repeat A $inputs]
    set c [string repeat C $cascodes]
    switch -- $side {
        left    { return D${a}${c}D }
        right   { return D${c}${a}D }
        default { error "tokmere::amplifier_row: side '$side' is not left or right" }
    }
}

# Rows, nets and ports of the nfet or pfet tile. The input gate takes the
# first bus, which needs no stub, and the output the lower strap, below the
# cascode's source. The output riser faces the switches, and the input
# gate's riser stands at the far end of the tile.
proc tokmere::amplifier_tile_nets {family inputs cascodes} {
    switch -- $family {
        nfet {
            set nets [dict create \
                roles  {A {ND GN VSS} C {OUT VBNC ND} D {VSS VSS VSS}} \
                body   VSS \
                straps {ND OUT} \
                buses  {GN VBNC} \
                left   {GN ND VBNC} \
                right  {OUT}]
            set ports {VSS GN OUT ND VBNC}
        }
        pfet {
            set nets [dict create \
                roles  {A {PD GP VDD} C {OUT VBPC PD} D {VDD VDD VDD}} \
                body   VDD \
                straps {PD OUT} \
                buses  {GP VBPC} \
                left   {OUT} \
                right  {GP PD VBPC}]
            set ports {VDD GP OUT PD VBPC}
        }
        default {
            error "tokmere::amplifier_tile_nets: family '$family' is not nfet or pfet"
        }
    }
    set side [expr {$family eq "nfet" ? "left" : "right"}]
    return [dict create rows [list [tokmere::amplifier_row $inputs $cascodes $side]] \
        nets $nets ports $ports]
}

# Offset of a net's riser from its tile's origin.
proc tokmere::riser_x {tile net} {
    set found [lsearch -exact -index 0 [dict get $tile risers] $net]
    if {$found < 0} {
        error "tokmere::riser_x: net $net has no riser"
    }
    return [lindex [dict get $tile risers] $found 1]
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# Placement and routing of the amplifier in um. The capacitor array lies
# above one row of the nfet tile, the two refresh switches and the pfet
# tile, all with their origins on y = 0.
#
# GN and GP leave the array on metal 1 inside the innermost line of their
# groups, GP at the middle column edge and GN one column to the left. Each
# falls through a gap between the dummies of row 0 onto the A column of its
# switch. Metal-2 tracks above the switches and tiles join them to the gate
# risers at the far ends of the tiles, and a metal-2 track under the row
# joins OUT. The GP to OUT switch is a switch_split unit, whose B pads OUT
# reaches from below and from the pfet tile's OUT riser.
proc tokmere::amplifier_plan {sizes} {
    variable amplifier_switch_length
    variable amplifier_out_space
    set sizes [tokmere::amplifier_sizes $sizes]

    # Tiles
    set tiles [dict create]
    foreach family {nfet pfet} prefix {n p} {
        set layout [tokmere::amplifier_tile_nets $family \
            [dict get $sizes ${prefix}in_m] [dict get $sizes ${prefix}cas_m]]
        dict set tiles $family [dict create layout $layout \
            tile [tokmere::tile_plan $family [dict get $sizes ${prefix}in_l] \
                      [dict get $layout rows] [dict get $layout nets]]]
    }
    set ntile [dict get $tiles nfet tile]
    set ptile [dict get $tiles pfet tile]

    # Array and switch unit
    set groups [dict get $sizes cls_m]
    set array  [tokmere::caparray_plan $groups]
    set pitch  [dict get $array pitch]
    set switch [tokmere::switch_plan $amplifier_switch_length]
    set unit   [tokmere::unit_name tok_switch_unit $amplifier_switch_length \
                    [tokmere::family nfet default_length]]
    set column [dict get $switch nfet source_mid]
    set switch_pitch [dict get $switch pitch]
    set switch_top   [dict get $switch top]

    # Via pads
    set pad12 [lindex [lsearch -inline -index 0 [tokmere::via_stack_plan m1 m2] m1] 1]
    set pad23 [lindex [lsearch -inline -index 0 [tokmere::via_stack_plan m2 m3] m3] 1]

    # Exits, with CLN on the odd groups and CLP on the even ones
    set gn_x [expr {$groups * $pitch}]
    set gp_x [expr {($groups + 1) * $pitch}]
    set vg_x [expr {($groups + 0.5) * $pitch}]
    set cln [set clp {}]
    for {set group 1} {$group <= $groups} {incr group} {
        if {$group % 2} {
            lappend cln $group
        } else {
            lappend clp $group
        }
    }
    foreach net {GN GP} x [list $gn_x $gp_x] members [list $cln $clp] {
        foreach group $members {
            lassign [dict get $array lines $group bottom] x0 - x1
            if {$x < $x0 + $pad12 / 2.0 - 1e-9 || $x > $x1 - $pad12 / 2.0 + 1e-9} {
                error "tokmere::amplifier_plan: the $net exit at $x um misses line $group"
            }
        }
    }

    # Switches under the exits
    set switch1_x [tokmere::snap [expr {$gn_x - $column}]]
    set switch2_x [tokmere::snap [expr {$gp_x - $column}]]

    # Tiles beside the switches. The nfet tile's OUT riser keeps the output
    # space from the first switch, and the pfet well the n-well space from
    # the second's.
    set right [expr {[tokmere::riser_x $ntile OUT] + [dict get $ntile riser_width] / 2.0}]
    set nfet_x [tokmere::snap [expr {$switch1_x - $amplifier_out_space - $right}] down]
    set pfet_x [tokmere::snap [expr {$switch2_x + $switch_pitch \
                                     + [tokmere::rule nwell.space]}] up]

    # Supply jog from the second switch down to the pfet rail, as wide as
    # the rails, which it meets end on
    lassign [dict get [tokmere::finger_pins [dict get $ptile finger]] body] - body_y0 - body_y1
    set jog_width [expr {$body_y1 - $body_y0}]
    set jog_x [expr {$switch2_x + $switch_pitch + [tokmere::rule m1.space] + $jog_width / 2.0}]

    # OUT track under the rails of the row, gate tracks over the switches'
    # supply rails
    set out_y   [expr {-$pad23 / 2.0}]
    set gate_y  [tokmere::snap [expr {$switch_top + [tokmere::rule m1.space] + $pad12 / 2.0}] up]

    # The array keeps its dummies' capacitors the capm.11 space from the
    # metal-3 pads of the gate tracks
    set margin  [dict get [tokmere::mim_plan] margin]
    set array_y [tokmere::snap [expr {$gate_y + $pad23 / 2.0 \
                                      + [tokmere::rule m3.capm.space] - $margin}] up]

    # Dummy ring to VSS at the nearest bridge of row 0 left of the nfet tile
    set dummy_column [expr {int(floor(($nfet_x - [tokmere::rule m1.space] - $pad12 / 2.0) / $pitch))}]
    if {$dummy_column < 1} {
        error "tokmere::amplifier_plan: no bridge of the dummy ring lies left of the nfet tile"
    }

    return [dict create sizes $sizes groups $groups cln $cln clp $clp \
        nfet [dict merge [dict get $tiles nfet] [dict create x $nfet_x]] \
        pfet [dict merge [dict get $tiles pfet] [dict create x $pfet_x]] \
        array $array array_y $array_y switch $switch unit $unit \
        switch1_x $switch1_x switch2_x $switch2_x \
        gn_x $gn_x gp_x $gp_x vg_x $vg_x \
        out_y $out_y gate_y $gate_y jog_x $jog_x jog_width $jog_width \
        dummy_x [expr {$dummy_column * $pitch}] dummy_y [expr {$array_y + $pitch / 2.0}] \
        width [dict get $array width] top [expr {$array_y + [dict get $array height]}]]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Draw amplifier NAME with its subcells ${name}_nfet, ${name}_pfet,
# ${name}_caps and ${name}_refresh, and leave it open for more shapes.
# Returns the plan with the port boxes under key ports, unlabelled, so that
# the caller labels them in its own order and saves the cell.
proc tokmere::amplifier {name sizes} {
    variable build_folder
    variable amplifier_switch_length
    tokmere::check_cell_name tokmere::amplifier $name
    set plan   [tokmere::amplifier_plan $sizes]
    set folder [file join $build_folder mag]

    # Subcells
    foreach family {nfet pfet} {
        tokmere::draw_tile ${name}_$family [dict get $plan $family tile] \
            [dict get $plan $family layout ports]
        tokmere::save_cell ${name}_$family $folder
    }
    tokmere::capacitor_array ${name}_caps [dict get $plan groups]
    set split [tokmere::switch_split ${name}_refresh $amplifier_switch_length]
    set unit      [dict get $plan unit]
    set switch    [tokmere::port_boxes $unit]
    set ntile     [dict get $plan nfet tile]
    set ptile     [dict get $plan pfet tile]
    set nfet_x    [dict get $plan nfet x]
    set pfet_x    [dict get $plan pfet x]
    set switch1_x [dict get $plan switch1_x]
    set switch2_x [dict get $plan switch2_x]
    set array_y   [dict get $plan array_y]
    set array     [dict get $plan array]
    set out_y     [dict get $plan out_y]
    set gate_y    [dict get $plan gate_y]
    set riser     [dict get $ntile riser_width]
    set strap     [tokmere::rule m4.width]

    tokmere::new_cell $name
    tokmere::instance ${name}_caps caps      0.0        $array_y
    tokmere::instance ${name}_nfet nfet      $nfet_x    0.0
    tokmere::instance ${name}_pfet pfet      $pfet_x    0.0
    tokmere::instance $unit        refresh_n $switch1_x 0.0
    tokmere::instance ${name}_refresh refresh_p $switch2_x 0.0

    # Top plates joined on metal 4 across the lines
    set vg_x   [dict get $plan vg_x]
    set groups [dict get $plan groups]
    set vg_y0  [expr {$array_y + [lindex [dict get $array lines 1 top] 1]}]
    set vg_y1  [expr {$array_y + [lindex [dict get $array lines $groups top] 3]}]
    set half   [expr {$strap / 2.0}]
    set ports  [dict create VG [list m4 [expr {$vg_x - $half}] $vg_y0 [expr {$vg_x + $half}] $vg_y1]]
    tokmere::rect {*}[dict get $ports VG]

    # GN and GP down from their lines to the switches' A columns
    foreach net {GN GP} key {cln clp} tile [list $ntile $ptile] tile_x [list $nfet_x $pfet_x] \
            boxes [list $switch $split] switch_x [list $switch1_x $switch2_x] {
        set x [dict get $plan [string tolower $net]_x]
        set highest {}
        foreach group [dict get $plan $key] {
            lassign [dict get $array lines $group bottom] - y0 - y1
            set y [expr {$array_y + ($y0 + $y1) / 2.0}]
            tokmere::via_stack $x $y m1 m2
            if {$highest eq {} || $y > $highest} {
                set highest $y
            }
        }
        tokmere::wire m1 [list $x $highest $x $gate_y]
        tokmere::via_stack $x $gate_y m1 m2

        # Column up from the switch, track across to the gate riser
        lassign [tokmere::moved_port $boxes A $switch_x 0.0] - cx0 - cx1 cy1
        tokmere::wire m2 [list $x $cy1 $x $gate_y] [expr {$cx1 - $cx0}]
        set rx [expr {$tile_x + [tokmere::riser_x $tile $net]}]
        tokmere::wire m2 [list $x $gate_y $rx $gate_y]
        tokmere::via_stack $rx $gate_y m2 m3
        tokmere::wire m3 [list $rx [dict get $tile riser_y1] $rx $gate_y] $riser
    }

    # OUT under the rails from riser to riser, up to the second switch's
    # nfet pad, and across from the pfet riser to its pfet pad
    set out0 [expr {$nfet_x + [tokmere::riser_x $ntile OUT]}]
    set out1 [expr {$pfet_x + [tokmere::riser_x $ptile OUT]}]
    foreach rx [list $out0 $out1] tile [list $ntile $ptile] {
        tokmere::wire m3 [list $rx [dict get $tile riser_y0] $rx $out_y] $riser
        tokmere::via_stack $rx $out_y m2 m3
    }
    lassign [tokmere::moved_port $split BN $switch2_x 0.0] - cx0 cy0 cx1 cy1
    set bx [expr {($cx0 + $cx1) / 2.0}]
    tokmere::wire m2 [list $bx $cy1 $bx $out_y] [expr {$cx1 - $cx0}]
    lassign [tokmere::moved_port $split BP $switch2_x 0.0] - cx0 cy0 cx1 cy1
    set by [expr {($cy0 + $cy1) / 2.0}]
    tokmere::wire m2 [list [expr {($cx0 + $cx1) / 2.0}] $by $out1 $by]
    tokmere::via2_at $out1 $by
    set track [tokmere::rule m2.width]
    dict set ports OUT [list m2 {*}[tokmere::wire_box $out0 $out_y $out1 $out_y $track]]
    tokmere::rect {*}[dict get $ports OUT]

    # Refresh gates and supplies of the switches joined between them
    foreach port {EN ENB VDD VSS} {
        lassign [tokmere::moved_port $switch $port $switch1_x 0.0] layer - y0 x0
        lassign [tokmere::moved_port $switch $port $switch2_x 0.0] - x1 - - y1
        dict set bars $port [list $layer $x0 $y0 $x1 $y1]
        tokmere::rect {*}[dict get $bars $port]
    }
    dict set ports REFRESH  [dict get $bars EN]
    dict set ports REFRESHB [dict get $bars ENB]
    dict set ports VDD      [dict get $bars VDD]
    lassign [dict get $bars VSS] - - rail_y0 - rail_y1
    lassign [tokmere::moved_port $switch VSS $switch1_x 0.0] - switch1_x0
    dict set ports VSS [list m1 [expr {$nfet_x + [dict get $ntile width]}] $rail_y0 $switch1_x0 $rail_y1]
    tokmere::rect {*}[dict get $ports VSS]

    # Second switch's VDD down to the pfet rail
    lassign [dict get $bars VDD] - - vdd_y0 - vdd_y1
    lassign [tokmere::moved_port $switch VDD $switch2_x 0.0] - - - vdd_x1
    lassign [dict get [tokmere::finger_pins [dict get $ptile finger]] body] - body_y0 - body_y1
    set jog_x [dict get $plan jog_x]
    set jog_w [dict get $plan jog_width]
    set vdd_y [expr {($vdd_y0 + $vdd_y1) / 2.0}]
    set body_y [expr {($body_y0 + $body_y1) / 2.0}]
    tokmere::wire m1 [list $vdd_x1 $vdd_y $jog_x $vdd_y $jog_x $body_y $pfet_x $body_y] $jog_w

    # Dummy ring to the nfet rail. The via2 lands in the bridge's own metal
    # 3, because a metal-3 pad of minimum area would come within the capm.11
    # space of the dummies.
    set dummy_x [dict get $plan dummy_x]
    set dummy_y [dict get $plan dummy_y]
    set rail_y  [expr {($rail_y0 + $rail_y1) / 2.0}]
    tokmere::via_stack $dummy_x $dummy_y m1 m2
    tokmere::via2_at $dummy_x $dummy_y
    tokmere::wire m1 [list $dummy_x $dummy_y $dummy_x $rail_y $nfet_x $rail_y] [expr {$rail_y1 - $rail_y0}]

    # Bias ports on their risers and the first switch's B column
    dict set ports VBN [tokmere::moved_port $switch B $switch1_x 0.0]
    foreach port {VBNC VBPC} tile [list $ntile $ptile] tile_x [list $nfet_x $pfet_x] {
        set rx [expr {$tile_x + [tokmere::riser_x $tile $port]}]
        dict set ports $port [list m3 [expr {$rx - $riser / 2.0}] [dict get $tile riser_y0] \
                                      [expr {$rx + $riser / 2.0}] [dict get $tile riser_y1]]
    }

    dict set plan ports $ports
    return $plan
}
