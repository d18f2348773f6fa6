# ===========================================================================
# tap_check.tcl  Port-to-tap connection of guard-ring segments
# ===========================================================================

# Stands in for signoff's lvs on the guard-ring segments, which it refuses
# because their schematics hold no device. Run in Magic with the .mag files
# in TAP_CHECK_FILES.

set tap_types     {psubdiff nsubdiff mvpsubdiff mvnsubdiff}
set contact_types {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}
set device_types  {nmos pmos mvnmos mvpmos nnmos mvnnmos nmoslvt pmoslvt pmoshvt
                   pmosmvt varactor mvvaractor mimcap mimcap2}

# ---------------------------------------------------------------------------
# One segment
# ---------------------------------------------------------------------------

# Problems found in one segment file, or an empty list.
proc check_segment {path} {
    global tap_types contact_types device_types

    # Readable Magic file
    if {![file readable $path]} {
        return [list "cannot read $path"]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[lindex [split $text \n] 0] ne "magic" || ![string match "*<< end >>*" $text]} {
        return [list "$path is not a complete Magic file"]
    }

    set cell [file rootname [file tail $path]]
    magic::load [file rootname $path] -silent
    magic::select top cell
    set problems {}

    # Paint of the whole cell
    magic::select area
    set paint [lindex [magic::what -list] 0]
    foreach type $device_types {
        if {$type in $paint} {
            lappend problems "$cell holds a device layer ($type)"
        }
    }

    # Exactly one port
    set ports {}
    set index [magic::port first]
    while {$index >= 0} {
        lappend ports [magic::port $index name]
        set index [magic::port $index next]
    }
    if {[llength $ports] != 1} {
        lappend problems "$cell has [llength $ports] ports ([join $ports { }]), not one"
        return $problems
    }

    # Net of the port reaches a contacted tap
    # Start from the label's own layer, since the tap lies under it too
    set port [lindex $ports 0]
    magic::select clear
    magic::goto $port
    magic::select area
    set layer {}
    foreach label [lindex [magic::what -list] 1] {
        if {[lindex $label 0] eq $port} {
            set layer [lindex $label 1]
        }
    }
    magic::select clear
    magic::select net $layer
    set net [lindex [magic::what -list] 0]
    set tap [lmap type $tap_types { if {$type in $net} { set type } else continue }]
    set contact [lmap type $contact_types { if {$type in $net} { set type } else continue }]
    if {$tap eq {} || $contact eq {}} {
        lappend problems "$cell: port $port does not reach a contacted tap (net holds [join $net { }])"
    }
    return $problems
}

# ---------------------------------------------------------------------------
# All segments
# ---------------------------------------------------------------------------

proc check_all {} {
    if {![info exists ::env(TAP_CHECK_FILES)] || [llength $::env(TAP_CHECK_FILES)] == 0} {
        puts "tap check: FAIL no segment files given"
        return 1
    }
    set failed 0
    foreach path $::env(TAP_CHECK_FILES) {
        set problems [check_segment $path]
        if {$problems eq {}} {
            puts "tap check: pass [file tail $path]"
        } else {
            incr failed
            foreach problem $problems {
                puts "tap check: FAIL $problem"
            }
        }
    }
    set total [llength $::env(TAP_CHECK_FILES)]
    puts "tap check: [expr {$total - $failed}] of $total segments pass"
    return [expr {$failed > 0}]
}

# Magic exits with 0 after a script error, so a crash is reported as a failure
if {[catch {check_all} status]} {
    puts "tap check: FAIL $status"
    exit 1
}
exit $status
