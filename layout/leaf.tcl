# ===========================================================================
# leaf.tcl  Builds every leaf cell and tiling row into build/mag
# ===========================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require tokmere
foreach script [lsort [glob [file join $root tcl leaf *.tcl]]] {
    source $script
}
set folder [file join $root build mag]
magic::addpath $folder

# ---------------------------------------------------------------------------
# Leaf cells and drawn lengths
# ---------------------------------------------------------------------------

# Lengths in um; an empty list is a cell with no length parameter
set leaves {
    tok_nfet_unit      {0.15 0.50 1.00}
    tok_pfet_unit      {0.15 0.50 1.00}
    tok_nfet_hv_unit   {0.50}
    tok_pfet_hv_unit   {0.50}
    tok_switch_unit    {0.15}
    tok_mim_unit       {}
    tok_ptap_corner    {}
    tok_ptap_edge      {}
    tok_ntap_corner    {}
    tok_ntap_edge      {}
    tok_ptap_hv_corner {}
    tok_ptap_hv_edge   {}
    tok_ntap_hv_corner {}
    tok_ntap_hv_edge   {}
}

# Rows of four units that prove each family tiles on its pitch, with the
# switch row and a 2 x 2 capacitor tile built after them
set rows {
    nfet    tok_nfet_unit    0.15
    pfet    tok_pfet_unit    0.15
    nfet_hv tok_nfet_hv_unit 0.50
    pfet_hv tok_pfet_hv_unit 0.50
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc build {leaves rows folder} {
    foreach {leaf lengths} $leaves {
        set names {}
        if {$lengths eq {}} {
            lappend names [tokmere::leaf::$leaf]
        }
        foreach length $lengths {
            lappend names [tokmere::leaf::$leaf $length]
        }
        foreach name $names {
            tokmere::save_cell $name $folder
            puts "leaf: $name"
        }
    }

    foreach {family base length} $rows {
        set name [tokmere::unit_row $family $base $length 4]
        tokmere::save_cell $name $folder
        puts "row: $name"
    }
    foreach name [list [tokmere::switch_row 0.15 4] [tokmere::mim_tile 2 2]] {
        tokmere::save_cell $name $folder
        puts "row: $name"
    }
}

# Magic exits with 0 after a script error, so report and exit here
if {[catch {build $leaves $rows $folder} message]} {
    puts stderr "leaf.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
