# ===========================================================================
# all.tcl  Runs every Tcl helper test in one tclsh
# ===========================================================================

package require tcltest
tcltest::configure {*}$argv

set folder [file dirname [file normalize [info script]]]
set root   [file dirname [file dirname $folder]]
lappend auto_path [file join $root tcl]

# Keep the counts running across files, so the summary covers all of them
set tcltest::testSingleFile false

# ---------------------------------------------------------------------------
# Test files
# ---------------------------------------------------------------------------

set broken {}
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    if {[catch {source $file} message]} {
        puts stderr "all.tcl: [file tail $file] could not be sourced: $message"
        lappend broken [file tail $file]
    }
}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set passed  $tcltest::numTests(Passed)
set failed  $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)

set summary "tcltest: $passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0 || [llength $broken] > 0}]
