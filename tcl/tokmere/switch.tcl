# ===========================================================================
# switch.tcl  Transmission-gate unit from one nfet and one pfet finger
# ===========================================================================

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

# Plans of both fingers on one pitch, and the y of the mirrored pfet origin.
proc tokmere::switch_plan {length} {
    set wide [tokmere::rule nwell.pdiff.enclose]
    set n [tokmere::finger_plan nfet $length $wide]
    set p [tokmere::finger_plan pfet $length $wide]

    # Distances from the mirrored pfet's lower edge to its gate pad shapes
    set p_height [dict get $p height]
    set p_pad    [expr {$p_height - [dict get $p pc_y1]}]

    # Lower edge of the pfet region: n-well clear of the ndiff, pads apart
    set edge [expr {max([dict get $n diff_y1] + [tokmere::rule ndiff.nwell.space], \
        [dict get $n pc_y1] + [tokmere::rule licon.poly.enclose] + [tokmere::rule poly.space] \
            - ($p_pad - [tokmere::rule licon.poly.enclose]), \
        [dict get $n pc_y1] + [tokmere::rule m1.mcon.enclose] + [tokmere::rule m1.space] \
            - ($p_pad - [tokmere::rule m1.mcon.enclose]), \
        [dict get $n pc_y1] + [tokmere::rule li.space] - $p_pad)}]
    set edge [tokmere::snap $edge up]

    return [dict create nfet $n pfet $p edge $edge \
        top [expr {$edge + $p_height}] pitch [dict get $n pitch]]
}

# ---------------------------------------------------------------------------
# Unit cell
# ---------------------------------------------------------------------------

# Draw the switch unit with ports A B EN ENB VDD VSS and return its name.
proc tokmere::switch_unit {length} {
    set name [tokmere::unit_name tok_switch_unit $length [tokmere::family nfet default_length]]
    set plan [tokmere::switch_plan $length]
    set n    [dict get $plan nfet]
    set p    [dict get $plan pfet]
    set top  [dict get $plan top]

    tokmere::new_cell $name
    tokmere::draw_tap_strip $n
    tokmere::draw_finger    $n
    tokmere::placed 0.0 $top 1 {
        tokmere::draw_well      $p
        tokmere::draw_tap_strip $p
        tokmere::draw_finger    $p
    }

    # Source and drain columns joined on metal 2
    set n_pins [tokmere::finger_pins $n]
    set p_pins [tokmere::finger_pins $p]
    set strap  [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m2.via1.enclose]}]
    set reach  [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m2.via1.enclose.end]}]
    foreach {port key mid} [list A source [dict get $n source_mid] B drain [dict get $n drain_mid]] {
        lassign [dict get $n_pins $key] x0 n_y0 x1 n_y1
        lassign [dict get $p_pins $key] x0 p_y0 x1 p_y1
        set n_mid [expr {($n_y0 + $n_y1) / 2.0}]
        set p_mid [expr {$top - ($p_y0 + $p_y1) / 2.0}]
        tokmere::via1_at $mid $n_mid
        tokmere::via1_at $mid $p_mid
        tokmere::pin $port m2 [expr {$mid - $strap}] [expr {$n_mid - $reach}] \
                              [expr {$mid + $strap}] [expr {$p_mid + $reach}]
    }

    # Gates and rails
    tokmere::pin EN m1 {*}[dict get $n_pins gate]
    tokmere::placed 0.0 $top 1 {
        tokmere::pin ENB m1 {*}[dict get $p_pins gate]
        tokmere::pin VDD m1 {*}[dict get $p_pins body]
    }
    tokmere::pin VSS m1 {*}[dict get $n_pins body]
    return $name
}

# ---------------------------------------------------------------------------
# Unit with split B
# ---------------------------------------------------------------------------

# Draw the switch unit as cell NAME with one contact at each source and
# drain, A joined on metal 2 and B left as the two pads BN and BP, which
# the caller joins. Each B contact lies at the other end of its finger from
# A, so that A and B couple only across the corners of their contacts, and
# the A column runs outside the unit's left edge, away from BP. The rails,
# gates and pitch are those of switch_unit, and port A is the upper pad.
# Writes the layout and subcircuit, and returns the ports as a dict of name
# to {layer x0 y0 x1 y1}.
proc tokmere::switch_split {name length} {
    tokmere::check_cell_name tokmere::switch_split $name
    set plan [tokmere::switch_plan $length]
    set n    [dict get $plan nfet]
    set p    [dict get $plan pfet]
    set top  [dict get $plan top]

    tokmere::new_cell $name
    tokmere::draw_tap_strip $n
    tokmere::draw_finger    $n 0
    tokmere::placed 0.0 $top 1 {
        tokmere::draw_well      $p
        tokmere::draw_tap_strip $p
        tokmere::draw_finger    $p 0
    }

    # Contacts: B at the lower end of each finger and A at the upper end
    set bn_y [tokmere::draw_contact $n drain low]
    set an_y [tokmere::draw_contact $n source high]
    tokmere::placed 0.0 $top 1 {
        set bp_y [expr {$top - [tokmere::draw_contact $p drain high]}]
        set ap_y [expr {$top - [tokmere::draw_contact $p source low]}]
    }

    # Metal-2 pads over the vias
    set ports [dict create]
    set strap [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m2.via1.enclose]}]
    set reach [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m2.via1.enclose.end]}]
    set a_x   [dict get $n source_mid]
    set b_x   [dict get $n drain_mid]
    foreach {port x y} [list AN $a_x $an_y A $a_x $ap_y BN $b_x $bn_y BP $b_x $bp_y] {
        dict set ports $port [list m2 [expr {$x - $strap}] [expr {$y - $reach}] \
                                      [expr {$x + $strap}] [expr {$y + $reach}]]
    }
    tokmere::rect {*}[dict get $ports AN]
    dict unset ports AN

    # A column the metal-2 space left of the unit's edge
    set column [expr {-[tokmere::rule m2.space] - [tokmere::rule m2.width] / 2.0}]
    tokmere::wire m2 [list $a_x $an_y $column $an_y $column $ap_y $a_x $ap_y]

    # Gates and rails
    set n_pins [tokmere::finger_pins $n]
    set p_pins [tokmere::finger_pins $p]
    dict set ports EN  [list m1 {*}[dict get $n_pins gate]]
    dict set ports VSS [list m1 {*}[dict get $n_pins body]]
    foreach {port key} {ENB gate VDD body} {
        lassign [dict get $p_pins $key] x0 y0 x1 y1
        dict set ports $port [list m1 $x0 [expr {$top - $y1}] $x1 [expr {$top - $y0}]]
    }
    foreach port {A BN BP EN ENB VDD VSS} {
        tokmere::pin $port {*}[dict get $ports $port]
    }

    set width_n [format %g [tokmere::family nfet width]]
    set width_p [format %g [tokmere::family pfet width]]
    set length  [format %g [dict get $n length]]
    tokmere::finish_cell $name tokmere::switch_split [list \
        "XMN A EN BN VSS sky130_fd_pr__nfet_01v8 W=$width_n L=$length" \
        "XMP A ENB BP VDD sky130_fd_pr__pfet_01v8 W=$width_p L=$length"]
    return $ports
}

# ---------------------------------------------------------------------------
# Row of units
# ---------------------------------------------------------------------------

# Switch units side by side on their pitch with shared enable lines and
# rails; each unit keeps its own A and B. Ports A1 B1 ... EN ENB VDD VSS.
proc tokmere::switch_row {length count} {
    set unit  [tokmere::unit_name tok_switch_unit $length [tokmere::family nfet default_length]]
    set plan  [tokmere::switch_plan $length]
    set n     [dict get $plan nfet]
    set p     [dict get $plan pfet]
    set top   [dict get $plan top]
    set pitch [dict get $plan pitch]
    set name  tok_switch_row$count

    tokmere::new_cell $name
    for {set k 0} {$k < $count} {incr k} {
        tokmere::instance $unit unit$k [expr {$k * $pitch}] 0.0
    }
    set last [expr {($count - 1) * $pitch}]

    # Own terminals of each unit on its metal-2 columns
    set n_pins [tokmere::finger_pins $n]
    set p_pins [tokmere::finger_pins $p]
    set strap  [expr {[tokmere::rule via1.size] / 2.0 + [tokmere::rule m2.via1.enclose]}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        foreach {port key} {A source B drain} {
            set mid [expr {$x + [dict get $n ${key}_mid]}]
            lassign [dict get $n_pins $key] x0 y0 x1 y1
            tokmere::pin $port[expr {$k + 1}] m2 [expr {$mid - $strap}] $y0 [expr {$mid + $strap}] $y1
        }
    }

    # Shared lines
    lassign [dict get $n_pins gate] x0 y0 x1 y1
    tokmere::pin EN m1 $x0 $y0 [expr {$last + $x1}] $y1
    tokmere::placed 0.0 $top 1 {
        lassign [dict get $p_pins gate] x0 y0 x1 y1
        tokmere::pin ENB m1 $x0 $y0 [expr {$last + $x1}] $y1
        lassign [dict get $p_pins body] x0 y0 x1 y1
        tokmere::pin VDD m1 $x0 $y0 [expr {$last + $x1}] $y1
    }
    lassign [dict get $n_pins body] x0 y0 x1 y1
    tokmere::pin VSS m1 $x0 $y0 [expr {$last + $x1}] $y1
    return $name
}
