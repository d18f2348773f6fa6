# ===========================================================================
# tok_gm.tcl  Layout of the summing transconductor
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
source [file join $root design slice_params.tcl]
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]

# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------

# Gap between the two stacks, wide enough for the n-well to ndiff space
set stack_gap 2.0

# Space from the taller stack to the first track
set channel_gap 1.0

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc build {stack_gap channel_gap} {
    set length $tokmere::slice::gm_l
    set nstack [tokmere::stack tok_gm_nstack nfet $length $tokmere::slice::gm_nstack_m]
    set pstack [tokmere::stack tok_gm_pstack pfet $length $tokmere::slice::gm_pstack_m]

    # Stacks side by side on one baseline, ports in top-cell um
    set x 0.0
    set placed {}
    foreach stack [list $nstack $pstack] {
        set facts [tokmere::core_facts $stack]
        lassign [dict get $facts box] x0 y0 x1 y1
        lappend placed [list $stack [expr {$x - $x0}] $y1 [tokmere::port_boxes $stack]]
        set x [expr {$x + $x1 - $x0 + $stack_gap}]
    }

    tokmere::new_cell tok_gm
    set top 0.0
    set connections {}
    set rails [dict create]
    foreach entry $placed {
        lassign $entry stack dx height ports
        tokmere::instance $stack $stack $dx 0.0
        set top [expr {max($top, $height)}]
        dict for {port box} $ports {
            lassign $box layer x0 y0 x1 y1
            set moved [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
            switch -- $port {
                D       { lappend connections [list OUT $layer {*}$moved] }
                G       { lappend connections [list [expr {$stack eq $nstack ? "GN" : "GP"}] $layer {*}$moved] }
                default { dict set rails $port $moved }
            }
        }
    }

    # Channel above both stacks, ports on its tracks and on the rails
    set plan [tokmere::channel_route [expr {$top + $channel_gap}] {OUT GN GP} $connections]
    foreach port {OUT GN GP} {
        tokmere::pin $port m4 {*}[dict get $plan boxes $port]
    }
    foreach port {VDD VSS} {
        tokmere::pin $port m1 {*}[dict get $rails $port]
    }
    tokmere::save_cell tok_gm [file join $tokmere::build_folder mag]
    puts "cell: tok_gm"
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {build $stack_gap $channel_gap} message]} {
    puts stderr "tok_gm.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
