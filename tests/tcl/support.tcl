# ===========================================================================
# support.tcl  Shared set-up of the Tcl helper tests
# ===========================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval tokmere_tests {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Library of this checkout
lappend auto_path [file join $tokmere_tests::root tcl]
package require tokmere

# ---------------------------------------------------------------------------
# Numeric match
# ---------------------------------------------------------------------------

# Compare lists of lengths within 1e-9 um; the helpers return raw doubles
# such as 0.41000000000000003 beside snapped strings such as 0.680.
proc tokmere_tests::same_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch numbers tokmere_tests::same_numbers
