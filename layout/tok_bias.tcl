# ===========================================================================
# tok_bias.tcl  Layout of the bias block
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]

# ---------------------------------------------------------------------------
# Tiles
# ---------------------------------------------------------------------------

# name family length rows roles straps buses left right ports. Dummies D
# close every row. The reference diode A and the pfet diode branch B share
# one nfet tile, whose row is symmetric about B, and the cascode-gate
# branches C and E take the other. Each pfet row is symmetric about its
# middle but for its two middle units, which take the odd unit of each
# branch whose count is odd. The odd A and F units are the middle of the
# first row.
set tiles {
    tok_bias_nmirror_a nfet 1.00 {DAABAAD}
        {A {IREF IREF VSS} B {PB IREF VSS} D {VSS VSS VSS}}
        {IREF PB} {IREF} {IREF} {PB} {IREF PB VSS}
    tok_bias_nmirror_b nfet 1.00 {DCED}
        {C {VBPC_CELL IREF VSS} E {VBPC_HOLD IREF VSS} D {VSS VSS VSS}}
        {VBPC_CELL VBPC_HOLD} {IREF} {IREF VBPC_CELL} {VBPC_HOLD} {IREF VBPC_CELL VBPC_HOLD VSS}
    tok_bias_replica_cell nfet 0.15 {DRSD}
        {R {NRC VBN_CELL VSS} S {VBN_CELL VBNC_CELL NRC} D {VSS VSS VSS}}
        {VBN_CELL NRC} {VBN_CELL VBNC_CELL} {VBN_CELL} {NRC VBNC_CELL} {VBN_CELL VBNC_CELL VSS}
    tok_bias_ngate_cell nfet 0.15 {DGD}
        {G {VBNC_CELL VBNC_CELL NSC} D {VSS VSS VSS}}
        {VBNC_CELL NSC} {VBNC_CELL} {VBNC_CELL} {NSC} {VBNC_CELL NSC VSS}
    tok_bias_replica_hold nfet 0.50 {DRSD}
        {R {NRH VBN_HOLD VSS} S {VBN_HOLD VBNC_HOLD NRH} D {VSS VSS VSS}}
        {VBN_HOLD NRH} {VBN_HOLD VBNC_HOLD} {VBN_HOLD} {NRH VBNC_HOLD} {VBN_HOLD VBNC_HOLD VSS}
    tok_bias_ngate_hold nfet 0.50 {DGD}
        {G {VBNC_HOLD VBNC_HOLD NSH} D {VSS VSS VSS}}
        {VBNC_HOLD NSH} {VBNC_HOLD} {VBNC_HOLD} {NSH} {VBNC_HOLD NSH VSS}
    tok_bias_pgate_cell pfet 0.15 {DGD}
        {G {VBPC_CELL VBPC_CELL PSC} D {VDD VDD VDD}}
        {VBPC_CELL PSC} {VBPC_CELL} {VBPC_CELL} {PSC} {VBPC_CELL PSC VDD}
    tok_bias_pgate_hold pfet 0.50 {DGD}
        {G {VBPC_HOLD VBPC_HOLD PSH} D {VDD VDD VDD}}
        {VBPC_HOLD PSH} {VBPC_HOLD} {VBPC_HOLD} {PSH} {VBPC_HOLD PSH VDD}
    tok_bias_pmirror pfet 1.00
        {DBEBECFBEBEABEBECFBEBEAFEBEBFCEBEBAEBEBFCEBEBD
         DBEBEACBEBEBFEBEBACEBEBBEBECABEBEFBEBEBCAEBEBD}
        {A {PB PB VDD} B {VBN_CELL PB VDD} C {VBNC_CELL PB VDD}
         E {VBN_HOLD PB VDD} F {VBNC_HOLD PB VDD} D {VDD VDD VDD}}
        {PB VBN_CELL VBNC_CELL VBN_HOLD VBNC_HOLD} {PB} {PB VBN_CELL VBNC_CELL}
        {VBN_HOLD VBNC_HOLD} {PB VBN_CELL VBNC_CELL VBN_HOLD VBNC_HOLD VDD}
}

# Series drop units of the cascode gates: name family length count, and
# the nets of the stack's D and G
set stacks {
    tok_bias_ndrop_cell nfet 1.00 30 NSC VBNC_CELL
    tok_bias_ndrop_hold nfet 1.00 32 NSH VBNC_HOLD
    tok_bias_pdrop_cell pfet 1.00  4 PSC VBPC_CELL
    tok_bias_pdrop_hold pfet 1.00 19 PSH VBPC_HOLD
}

# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------

# Cells from left to right, the nfet cells in a row under the channel and
# the pfet cells in a row over it. The n-well runs unbroken under the pfet
# row.
set nfet_cells {
    tok_bias_nmirror_a tok_bias_nmirror_b
    tok_bias_replica_cell tok_bias_ngate_cell tok_bias_ndrop_cell
    tok_bias_replica_hold tok_bias_ngate_hold tok_bias_ndrop_hold
}
set pfet_cells {
    tok_bias_pgate_cell tok_bias_pdrop_cell tok_bias_pgate_hold tok_bias_pdrop_hold
    tok_bias_pmirror
}

# Clear space between cells, and between the channel and each row
set cell_gap    1.0
set channel_gap 1.0

# Track order of the channel
set nets {
    IREF PB VBN_CELL VBNC_CELL VBPC_CELL VBN_HOLD VBNC_HOLD VBPC_HOLD NSC NSH PSC PSH
}
set ports {IREF VBN_CELL VBNC_CELL VBPC_CELL VBN_HOLD VBNC_HOLD VBPC_HOLD VDD VSS}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

# Draw the tiles and stacks, and return the top-cell net of each port
proc build_cells {tiles stacks} {
    set net_of [dict create]
    foreach {name family length rows roles straps buses left right ports} $tiles {
        set body [dict get $tokmere::mirror_rails $family]
        set nets [dict create roles $roles body $body straps $straps buses $buses \
                      left $left right $right]
        set plan [tokmere::tile_plan $family $length $rows $nets]
        tokmere::draw_tile $name $plan $ports
        tokmere::finish_cell $name tok_bias.tcl [tokmere::tile_devices $plan]
        foreach port $ports {
            dict set net_of $name $port $port
        }
    }
    foreach {name family length count drain gate} $stacks {
        tokmere::stack $name $family $length $count
        dict set net_of $name D $drain
        dict set net_of $name G $gate
        dict set net_of $name [dict get $tokmere::mirror_rails $family] \
                               [dict get $tokmere::mirror_rails $family]
    }
    return $net_of
}

# Instances, channel connections, rails and row spans of the rows placed
# at their origins, in top-cell um.
proc place {rows origins net_of} {
    set instances {}
    set connections {}
    set rails [dict create]
    set spans {}
    foreach entry $rows origin $origins {
        lassign $entry row row_width
        lassign $origin row_x row_y
        set row_x [tokmere::snap $row_x]
        lappend spans [list $row_x [expr {$row_x + $row_width}] $row_y]
        foreach placed $row {
            lassign $placed cell dx boxes
            set dx [tokmere::snap [expr {$row_x + $dx}]]
            lappend instances [list $cell $cell $dx $row_y]
            dict for {port box} $boxes {
                lassign $box layer x0 y0 x1 y1
                set net [dict get $net_of $cell $port]
                set moved [list [expr {$x0 + $dx}] [expr {$y0 + $row_y}] \
                                [expr {$x1 + $dx}] [expr {$y1 + $row_y}]]
                if {$net in {VDD VSS}} {
                    dict set rails $net $moved
                } else {
                    lappend connections [list $net $layer {*}$moved]
                }
            }
        }
    }
    return [dict create instances $instances connections $connections rails $rails spans $spans]
}

proc build {tiles stacks nfet_cells pfet_cells cell_gap channel_gap nets ports} {
    set net_of [build_cells $tiles $stacks]

    # Sizes and ports of the cells, read before the top cell is opened
    set rows {}
    foreach group [list $nfet_cells $pfet_cells] {
        set x 0.0
        set height 0.0
        set row {}
        foreach cell $group {
            lassign [dict get [tokmere::core_facts $cell] box] x0 y0 x1 y1
            lappend row [list $cell [expr {$x - $x0}] [tokmere::port_boxes $cell]]
            set x [expr {$x + $x1 - $x0 + $cell_gap}]
            set height [expr {max($height, $y1)}]
        }
        lappend rows [list $row [expr {$x - $cell_gap}] $height]
    }

    # The nfet row under the channel and the pfet row over it, centred
    lassign [lindex $rows 0] - bottom_width bottom_height
    lassign [lindex $rows 1] - top_width
    set width [expr {max($bottom_width, $top_width)}]
    set base  [expr {$bottom_height + $channel_gap}]
    set last  [expr {$base + ([llength $nets] - 1) * $tokmere::channel_pitch}]
    set top_x [tokmere::snap [expr {($width - $top_width) / 2.0}]]
    set top_y [tokmere::snap [expr {$last + $tokmere::channel_width / 2.0 + $channel_gap}] up]
    set bottom_x [tokmere::snap [expr {($width - $bottom_width) / 2.0}]]

    # A line down from the pfet row may meet a line up from the nfet row, so
    # the pfet row moves along in steps of the track pitch until none meet
    set found 0
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set origins [list [list $bottom_x 0.0] \
                          [list [expr {$top_x + $step * $tokmere::channel_pitch}] $top_y]]
        set layout [place $rows $origins $net_of]
        if {![catch {tokmere::channel_plan $base $nets [dict get $layout connections]} message]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no place of the pfet row keeps the channel's lines apart: $message"
    }

    tokmere::new_cell tok_bias
    foreach entry [dict get $layout instances] {
        tokmere::instance {*}$entry
    }
    set rails [dict get $layout rails]
    set spans [dict get $layout spans]

    # Rails joined along each row, n-well unbroken under the pfet row
    foreach net {VSS VDD} span $spans {
        lassign $span x0 x1
        lassign [dict get $rails $net] - y0 - y1
        dict set rails $net [list $x0 $y0 $x1 $y1]
    }
    lassign [lindex $spans 1] x0 x1 y
    set well [tokmere::finger_plan pfet 1.00]
    tokmere::rect nwell $x0 $y $x1 [expr {$y + [dict get $well height]}]

    # Channel between the rows, ports on its tracks and on the rails
    set plan [tokmere::channel_route $base $nets [dict get $layout connections]]
    foreach port $ports {
        if {$port in {VDD VSS}} {
            tokmere::pin $port m1 {*}[dict get $rails $port]
        } else {
            tokmere::pin $port m4 {*}[dict get $plan boxes $port]
        }
    }
    tokmere::save_cell tok_bias [file join $tokmere::build_folder mag]
    puts "cell: tok_bias"
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {build $tiles $stacks $nfet_cells $pfet_cells $cell_gap $channel_gap \
                  $nets $ports} message]} {
    puts stderr "tok_bias.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
