# ===========================================================================
# primitives.tcl  Builds the reference instances of the tiling procedures
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]

# ---------------------------------------------------------------------------
# Reference instances
# ---------------------------------------------------------------------------

# Mirrors and pairs use the unit lengths of the amplifiers: L 0.15 um for the
# memory-cell amplifier and L 0.50 um for the hold buffer and the bias
proc build {} {
    puts "mirror: [tokmere::mirror tok_mirror_n1x4 nfet 0.50 2 4]"
    puts "mirror: [tokmere::mirror tok_mirror_p1x4 pfet 0.50 2 4]"
    puts "pair:   [tokmere::pair   tok_pair_n_abba nfet 0.15 {ABBA}]"
    puts "pair:   [tokmere::pair   tok_pair_n_2d   nfet 0.50 {ABBA BAAB}]"
    puts "array:  [tokmere::capacitor_array tok_caparray4 4]"

    # Refresh gate of the amplifiers, one contact at each end of a finger
    tokmere::switch_split tok_switch_split 0.15
    puts "switch: tok_switch_split"

    # Thick-oxide unit in deep n-well inside its n-tap ring
    puts "ring:   [tokmere::guard_ring tok_ring_nfet_hv tok_nfet_hv_unit ntap_hv 1]"
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {build} message]} {
    puts stderr "primitives.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
