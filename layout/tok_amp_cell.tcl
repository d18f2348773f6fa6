# ===========================================================================
# tok_amp_cell.tcl  Memory-cell amplifier layout
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
source [file join $root design slice_params.tcl]
set tokmere::build_folder [file join $root build]
magic::addpath [file join $root build mag]

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc build {root} {
    set name tok_amp_cell
    set plan [tokmere::amplifier $name [tokmere::slice_amplifier_sizes cell]]
    tokmere::label_ports $tokmere::amplifier_ports [dict get $plan ports]
    tokmere::save_cell $name [file join $root build mag]
    puts "amplifier: $name"
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {build $root} message]} {
    puts stderr "tok_amp_cell.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
