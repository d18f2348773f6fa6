# ===========================================================================
# units.tcl  Extraction of the unit fingers for the device tables
# ===========================================================================

# The device tables are made on the units as drawn, so that they carry the
# junction and wiring capacitance that the leaf schematics leave out.
set root   [file normalize [file join [file dirname [info script]] ..]]
set layout [file join $root build mag]
set folder [file join $root build units]
file mkdir $folder
addpath $layout

set units {
    tok_nfet_unit tok_nfet_unit_l0p50 tok_nfet_unit_l1p00
    tok_pfet_unit tok_pfet_unit_l0p50 tok_pfet_unit_l1p00
    tok_switch_unit tok_mim_unit
}

foreach unit $units {
    if {![file exists [file join $layout $unit.mag]]} {
        puts "units: $unit.mag is missing from $layout"
        quit -noprompt
        exit 1
    }
    load $unit -silent
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    set netlist [file join $folder $unit.spice]
    ext2spice -p $folder -o $netlist $unit

    # The substrate is ground in the table decks
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set channel [open $netlist w]
    puts -nonewline $channel [regsub -all {\mVSUBS\M} $text 0]
    close $channel
    puts "units: $unit"
}
quit -noprompt
