# ===========================================================================
# units.tcl  Extraction of the units and series stacks for the device tables
# ===========================================================================

# The device tables are made on the units as drawn, so that they carry the
# junction and wiring capacitance that the leaf schematics leave out.
set root   [file normalize [file join [file dirname [info script]] ..]]
set layout [file join $root build mag]
set folder [file join $root build units]
file mkdir $folder
lappend auto_path [file join $root tcl]
package require tokmere
magic::addpath $layout

# The stacks are drawn under build/units, so that build/mag holds only the
# cells of make layout. Magic writes the unit's folder into a stack's layout
# relative to the wrong folder and warns of a duplicate cell at each stack.
# The unit it places is the one already loaded from build/mag.
set tokmere::build_folder $folder
magic::addpath [file join $folder mag]

set units {
    tok_nfet_unit tok_nfet_unit_l0p50 tok_nfet_unit_l1p00
    tok_pfet_unit tok_pfet_unit_l0p50 tok_pfet_unit_l1p00
    tok_switch_unit tok_mim_unit
}

# Series stacks of the summing transconductor's units, 2 to 40 units long
set stack_length 1.00
set stack_counts {2 40}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

proc extract_cell {cell folder} {
    magic::load $cell -silent
    magic::extract path $folder
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice cthresh 0
    magic::ext2spice subcircuit top on
    set netlist [file join $folder $cell.spice]
    magic::ext2spice -p $folder -o $netlist $cell

    # The substrate is ground in the table decks
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set channel [open $netlist w]
    puts -nonewline $channel [regsub -all {\mVSUBS\M} $text 0]
    close $channel
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc build {layout folder units length counts} {
    foreach unit $units {
        if {![file exists [file join $layout $unit.mag]]} {
            error "$unit.mag is missing from $layout"
        }
        extract_cell $unit $folder
        puts "units: $unit"
    }

    lassign $counts first last
    foreach family {nfet pfet} {
        for {set count $first} {$count <= $last} {incr count} {
            set name tok_stack_${family}_[tokmere::length_suffix $length]_n$count
            tokmere::stack $name $family $length $count
            extract_cell $name $folder
            puts "units: $name"
        }
    }
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {build $layout $folder $units $stack_length $stack_counts} message]} {
    puts "units: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
