# ===========================================================================
# tok_amp_hold.tcl  Hold buffer layout with its output switch
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
source [file join $root design slice_params.tcl]
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]

namespace eval hold {
    variable name    tok_amp_hold
    variable switch  tok_boot_output
    variable ports   {VG OUT SOUT DRIVE DRIVEB VBN VBNC VBPC REFRESH REFRESHB VDD VSS}

    # Space from the array to the switch, and height of the switch's lower
    # edge, under which the tracks reach its port stubs
    variable gap     2.0
    variable raise   2.0

    # Heights of the VSS track under the row, of the OUT track under that,
    # and of the supply stacks above both
    variable vss_y   -0.4
    variable out_y   -1.2
    variable stack_y  1.0
}

# ---------------------------------------------------------------------------
# Output switch
# ---------------------------------------------------------------------------

# Place the output switch right of the amplifier and join its IN, VDD and
# VSS stubs from below. VDD follows the pfet rail and VSS a metal-1 track
# under the row, each up to metal 3 on a stack, and IN takes OUT on a
# metal-2 track below the VSS track.
proc hold::output_switch {plan boxes} {
    variable switch
    variable gap
    variable raise
    variable vss_y
    variable out_y
    variable stack_y
    set x [tokmere::snap [expr {[dict get $plan width] + $gap}]]
    set y $raise
    tokmere::instance $switch output $x $y

    set ptile  [dict get $plan pfet tile]
    set pfet_x [dict get $plan pfet x]
    lassign [dict get [tokmere::finger_pins [dict get $ptile finger]] body] - body_y0 - body_y1
    set rail_width [expr {$body_y1 - $body_y0}]
    set body_y [expr {($body_y0 + $body_y1) / 2.0}]
    set riser  [tokmere::rule m3.width]

    # Stub middles
    set stubs [dict create]
    foreach port {IN VDD VSS} {
        lassign [tokmere::moved_port $boxes $port $x $y] - x0 y0 x1 y1
        dict set stubs $port [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }

    # IN from the pfet tile's OUT riser on a metal-2 track below the VSS
    # track, which shields it from the pfet tile's gates
    lassign [dict get $stubs IN] in_x in_y
    set out_x [expr {$pfet_x + [tokmere::riser_x $ptile OUT]}]
    tokmere::wire m3 [list $out_x [dict get $plan out_y] $out_x $out_y] $riser
    tokmere::via_stack $out_x $out_y m2 m3
    tokmere::wire m2 [list $out_x $out_y $in_x $out_y]
    tokmere::via_stack $in_x $out_y m2 m3
    tokmere::wire m3 [list $in_x $out_y $in_x $in_y] $riser

    # VDD along the pfet rail
    lassign [dict get $stubs VDD] vdd_x vdd_y
    set rail_x [expr {$pfet_x + [dict get $ptile width]}]
    tokmere::wire m1 [list $rail_x $body_y $vdd_x $body_y $vdd_x $stack_y] $rail_width
    tokmere::via_stack $vdd_x $stack_y m1 m3
    tokmere::wire m3 [list $vdd_x $stack_y $vdd_x $vdd_y] $riser

    # VSS from the second refresh switch's rail
    lassign [dict get $stubs VSS] vss_x vss_stub_y
    lassign [dict get [tokmere::finger_pins [dict get $plan nfet tile finger]] body] - rail_y0 - rail_y1
    set tap_x [expr {[dict get $plan switch2_x] + [dict get $plan switch pitch] / 2.0}]
    tokmere::wire m1 [list $tap_x [expr {($rail_y0 + $rail_y1) / 2.0}] $tap_x $vss_y $vss_x $vss_y $vss_x $stack_y] $rail_width
    tokmere::via_stack $vss_x $stack_y m1 m3
    tokmere::wire m3 [list $vss_x $stack_y $vss_x $vss_stub_y] $riser

    # Output ports on the switch's own stubs
    set ports [dict create]
    foreach {port stub} {SOUT OUT DRIVE ON DRIVEB ONB} {
        dict set ports $port [tokmere::moved_port $boxes $stub $x $y]
    }
    return $ports
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc hold::build {root} {
    variable name
    variable switch
    variable ports

    # The switch's ports are read before the amplifier opens its cell
    set boxes [tokmere::port_boxes $switch]
    set plan  [tokmere::amplifier $name [tokmere::slice_amplifier_sizes hold]]
    set boxes [dict merge [dict get $plan ports] [hold::output_switch $plan $boxes]]
    tokmere::label_ports $ports $boxes
    tokmere::save_cell $name [file join $root build mag]
    puts "amplifier: $name"
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {hold::build $root} message]} {
    puts stderr "tok_amp_hold.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
