# ===========================================================================
# ring.tcl  Guard ring of tap segments around a core cell
# ===========================================================================

namespace eval tokmere {
    # Checkout root, where spice/leaf holds the leaf subcircuits
    variable library_root [file normalize [file join [file dirname [info script]] .. ..]]
}

# ---------------------------------------------------------------------------
# Ring plan
# ---------------------------------------------------------------------------

# Space from the core's bounding box to the inner edge of the ring's tap.
# A core with n-well keeps its well at the well spacing from an n-well
# ring rather than merging with it.
proc tokmere::ring_gap {family well} {
    set thick [string match *_hv $family]
    if {[tokmere::tap_family $family well] eq "none"} {
        if {!$thick} {
            return [tokmere::rule_max diff.space ptap.nwell.space]
        }
        set gap [tokmere::rule mvndiff.mvptap.space]
        if {$well} {
            set inside [expr {[tokmere::rule mvwelldiff.ptap.space] - [tokmere::rule nwell.mvpdiff.enclose]}]
            set gap [expr {max($gap, $inside, [tokmere::rule ptap.nwell.space])}]
        }
        return [tokmere::snap $gap up]
    }

    # An n-well ring: core to well, then the well's enclosure of the tap
    set enclose [tokmere::rule [tokmere::tap_family $family enclose_rule]]
    set space [tokmere::rule_max ndiff.nwell.space ptap.nwell.space]
    if {$well} {
        set space [tokmere::rule [expr {$thick ? "mvnwell.space" : "nwell.space"}]]
    }
    set gap [expr {$space + $enclose}]
    if {$thick} {
        set gap [expr {max($gap, [tokmere::rule mvwelldiff.ptap.space])}]
    }
    return [tokmere::snap $gap up]
}

# Smallest count of ring steps that spans a length, counted in grid steps
# so that a length on the grid is never rounded up by binary error.
proc tokmere::ring_steps {length} {
    variable grid_um
    variable ring_step
    set need [expr {entier(ceil($length / $grid_um - 1e-6))}]
    set step [expr {round($ring_step / $grid_um)}]
    return [expr {max(1, ($need + $step - 1) / $step)}]
}

# Geometry of a ring around a core of the given bounding-box size, in um
# from the ring's lower-left corner. WELL and THICK say whether the core
# holds n-well and thick-oxide layers.
proc tokmere::ring_plan {family deep width height well thick} {
    variable ring_width
    variable ring_step
    tokmere::tap_family $family tap
    foreach {value label} [list $width width $height height] {
        if {![string is double -strict $value] || $value <= 0} {
            error "tokmere::ring_plan: core $label '$value' is not a positive length"
        }
    }
    if {$deep ni {0 1}} {
        error "tokmere::ring_plan: deep must be 0 or 1, not '$deep'"
    }
    if {$thick != [string match *_hv $family]} {
        set oxide [expr {$thick ? "a thick-oxide" : "a thin-oxide"}]
        error "tokmere::ring_plan: $oxide core needs a ring of the same oxide, not $family"
    }
    set well_type [tokmere::tap_family $family well]
    if {$deep && $well_type eq "none"} {
        error "tokmere::ring_plan: deep n-well is closed by an n-tap ring, not $family"
    }

    # Opening: the core and its gap on every side, on the segment step
    set gap     [tokmere::ring_gap $family $well]
    set columns [tokmere::ring_steps [expr {$width + 2 * $gap}]]
    set rows    [tokmere::ring_steps [expr {$height + 2 * $gap}]]

    # An n-well ring keeps its hole as wide as the well spacing
    set enclose 0.0
    if {$well_type ne "none"} {
        set enclose [tokmere::rule [tokmere::tap_family $family enclose_rule]]
        set hole    [tokmere::rule [expr {$thick ? "mvnwell.space" : "nwell.space"}]]
        set least   [tokmere::ring_steps [expr {$hole + 2 * $enclose}]]
        set columns [expr {max($columns, $least)}]
        set rows    [expr {max($rows, $least)}]
    }

    # Deep n-well ends under the ring, where the well overlaps it both ways
    set inner_well  [expr {$ring_width + $enclose}]
    set deep_edge   [expr {$inner_well - [tokmere::rule nwell.dnwell.overlap]}]
    set outer_well  [expr {$deep_edge - [tokmere::rule nwell.dnwell.enclose]}]
    if {$deep} {
        set least   [tokmere::ring_steps [expr {[tokmere::rule dnwell.width] \
                                               - 2 * ($ring_width - $deep_edge)}]]
        set columns [expr {max($columns, $least)}]
        set rows    [expr {max($rows, $least)}]
    }

    set opening_x [expr {$columns * $ring_step}]
    set opening_y [expr {$rows * $ring_step}]
    set outer_x   [expr {$opening_x + 2 * $ring_width}]
    set outer_y   [expr {$opening_y + 2 * $ring_width}]
    set plan [dict create family $family deep $deep gap $gap \
        columns $columns rows $rows outer_x $outer_x outer_y $outer_y \
        core_x [tokmere::snap [expr {$ring_width + ($opening_x - $width) / 2.0}] down] \
        core_y [tokmere::snap [expr {$ring_width + ($opening_y - $height) / 2.0}] down]]

    if {$deep} {
        dict set plan deep_well [list $deep_edge $deep_edge \
            [expr {$outer_x - $deep_edge}] [expr {$outer_y - $deep_edge}]]
        dict set plan well_outer [list $outer_well $outer_well \
            [expr {$outer_x - $outer_well}] [expr {$outer_y - $outer_well}]]
        dict set plan well_inner [list $inner_well $inner_well \
            [expr {$outer_x - $inner_well}] [expr {$outer_y - $inner_well}]]
    }
    return $plan
}

# Origins of the segments as {cell instance x y rotated}. A rotated edge is
# turned 90 degrees clockwise, so its origin lies at its upper-left corner.
proc tokmere::ring_segments {plan} {
    variable ring_width
    variable ring_step
    dict with plan {}
    set corner "tok_${family}_corner"
    set edge   "tok_${family}_edge"
    set right  [expr {$outer_x - $ring_width}]
    set top    [expr {$outer_y - $ring_width}]

    set segments [list \
        [list $corner corner_lower_left  0.0    0.0  0] \
        [list $corner corner_lower_right $right 0.0  0] \
        [list $corner corner_upper_left  0.0    $top 0] \
        [list $corner corner_upper_right $right $top 0]]
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {$ring_width + $k * $ring_step}]
        lappend segments [list $edge bottom[expr {$k + 1}] $x 0.0  0]
        lappend segments [list $edge top[expr {$k + 1}]    $x $top 0]
    }
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$ring_width + ($k + 1) * $ring_step}]
        lappend segments [list $edge left[expr {$k + 1}]  0.0    $y 1]
        lappend segments [list $edge right[expr {$k + 1}] $right $y 1]
    }
    return $segments
}

# ---------------------------------------------------------------------------
# Core cell
# ---------------------------------------------------------------------------

# Bounding box, content and ports of a cell already in Magic. Ports come as
# {name layer x0 y0 x1 y1 net} in port-number order, where net is substrate
# for a net with p-tap, well for a net with n-well, and signal otherwise.
proc tokmere::core_facts {core} {
    magic::load $core -silent
    magic::units microns
    magic::select top cell
    set box [magic::box values]

    # Paint of the whole hierarchy, which selection sees only when expanded
    magic::expand
    magic::select area
    set paint [lindex [magic::what -list] 0]
    magic::select clear
    set well  [expr {"nwell" in $paint}]
    set thick [expr {[lsearch -regexp $paint {^mv}] >= 0}]

    set ports {}
    foreach name [tokmere::cell_ports] {
        set layer [tokmere::label_layer $name]
        set label_box [magic::box values]
        if {$layer eq {}} {
            error "tokmere::core_facts: port $name of $core has no label layer"
        }

        # Kind of the port's net, from the layers it reaches
        magic::select net
        set net_paint [lindex [magic::what -list] 0]
        magic::select clear
        if {[lsearch -regexp $net_paint {^(mv)?psubdiff}] >= 0} {
            set net substrate
        } elseif {"nwell" in $net_paint} {
            set net well
        } else {
            set net signal
        }
        lappend ports [list $name $layer {*}$label_box $net]
    }
    return [dict create box $box well $well thick $thick ports $ports]
}

# Device lines of the core's subcircuit, from build/spice or spice/leaf.
# They keep the core's net names, which are the ring cell's port names.
proc tokmere::core_devices {core ports} {
    variable build_folder
    variable library_root
    set path {}
    foreach candidate [list [file join $build_folder spice $core.spice] \
                            [file join $library_root spice leaf $core.spice]] {
        if {[file readable $candidate]} {
            set path $candidate
            break
        }
    }
    if {$path eq {}} {
        error "tokmere::core_devices: no subcircuit file of $core"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines, then keep the body of the core's subcircuit
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $core} {
            set inside 1
            set schematic_ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && $words ne {} && ![string match {\**} $first]} {
            lappend devices [join $words { }]
        }
    }
    if {![info exists schematic_ports]} {
        error "tokmere::core_devices: $path holds no subcircuit $core"
    }
    if {[lsort $schematic_ports] ne [lsort $ports]} {
        error "tokmere::core_devices: $core has ports $schematic_ports in $path\
               but $ports in its layout"
    }
    return $devices
}

# ---------------------------------------------------------------------------
# Ring cell
# ---------------------------------------------------------------------------

# Place cell CORE inside a closed ring of FAMILY segments, with deep n-well
# under the core when DEEP is 1. Writes build/mag/NAME.mag and
# build/spice/NAME.spice. Ports: the core's ports, then the ring's port
# unless a core port is on the ring's net.
proc tokmere::guard_ring {name core family deep} {
    variable ring_width
    tokmere::check_cell_name tokmere::guard_ring $name
    set facts [tokmere::core_facts $core]
    lassign [dict get $facts box] x0 y0 x1 y1
    set plan [tokmere::ring_plan $family $deep [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
                  [dict get $facts well] [dict get $facts thick]]
    set dx [expr {[dict get $plan core_x] - $x0}]
    set dy [expr {[dict get $plan core_y] - $y0}]

    tokmere::new_cell $name
    tokmere::instance $core core $dx $dy
    foreach segment [tokmere::ring_segments $plan] {
        tokmere::instance {*}$segment
    }

    # Isolation: deep n-well under the core, n-well frame across its edge
    if {$deep} {
        tokmere::rect dnwell {*}[dict get $plan deep_well]
        lassign [dict get $plan well_outer] outer_x0 outer_y0 outer_x1 outer_y1
        lassign [dict get $plan well_inner] inner_x0 inner_y0 inner_x1 inner_y1
        tokmere::rect nwell $outer_x0 $outer_y0 $outer_x1 $inner_y0
        tokmere::rect nwell $outer_x0 $inner_y1 $outer_x1 $outer_y1
        tokmere::rect nwell $outer_x0 $inner_y0 $inner_x0 $inner_y1
        tokmere::rect nwell $inner_x1 $inner_y0 $outer_x1 $inner_y1
    }

    # Core ports at their own places
    set names {}
    foreach port [dict get $facts ports] {
        lassign $port port_name layer px0 py0 px1 py1
        tokmere::pin $port_name $layer [expr {$px0 + $dx}] [expr {$py0 + $dy}] \
                                       [expr {$px1 + $dx}] [expr {$py1 + $dy}]
        lappend names $port_name
    }

    # The ring's own port, unless a core port is on the ring's net already:
    # a p-tap ring shares the substrate with the core's p-taps, an n-tap ring
    # on deep n-well shares the core's n-well, and LVS refuses two ports on
    # one net
    if {$deep} {
        set shared well
    } elseif {[tokmere::tap_family $family well] eq "none"} {
        set shared substrate
    } else {
        set shared none
    }
    set ring_port [tokmere::tap_family $family port]
    if {[lsearch -index 6 [dict get $facts ports] $shared] < 0} {
        if {$ring_port in $names} {
            error "tokmere::guard_ring: $core already has a port named $ring_port"
        }
        tokmere::pin $ring_port m1 0.0 0.0 $ring_width $ring_width
    }

    tokmere::finish_cell $name tokmere::guard_ring [tokmere::core_devices $core $names]
    return $name
}
