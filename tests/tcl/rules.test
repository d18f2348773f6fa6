# ===========================================================================
# rules.test  Look-ups in the SKY130 rule table
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# tokmere::rule
# ---------------------------------------------------------------------------

test rule-known-name {diff.space is 0.27 um} -body {
    tokmere::rule diff.space
} -match numbers -result 0.27

test rule-rejects-unknown-name {diff.spacing fails} -body {
    tokmere::rule diff.spacing
} -returnCodes error -result "tokmere::rule: no rule named 'diff.spacing'"

test rule-rejects-empty-name {empty name fails} -body {
    tokmere::rule {}
} -returnCodes error -result "tokmere::rule: no rule named ''"

test rule-values-positive-numbers {every rule is a positive number} -body {
    set bad {}
    dict for {name value} $tokmere::rules {
        if {![string is double -strict $value] || $value <= 0} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------
# tokmere::rule_max
# ---------------------------------------------------------------------------

test rule_max-larger-second {diff.space then mvdiff.space gives 0.30} -body {
    tokmere::rule_max diff.space mvdiff.space
} -match numbers -result 0.30

test rule_max-larger-first {mvdiff.space then diff.space gives 0.30} -body {
    tokmere::rule_max mvdiff.space diff.space
} -match numbers -result 0.30

test rule_max-equal-values {licon.size and li.space give 0.17} -body {
    tokmere::rule_max licon.size li.space
} -match numbers -result 0.17

test rule_max-rejects-empty {no names fails} -body {
    tokmere::rule_max
} -returnCodes error -result "tokmere::rule_max: no rule named"

test rule_max-rejects-unknown-name {unknown name among known fails} -body {
    tokmere::rule_max diff.space poly.spacing
} -returnCodes error -result "tokmere::rule: no rule named 'poly.spacing'"

# ---------------------------------------------------------------------------
# tokmere::rule_sum
# ---------------------------------------------------------------------------

test rule_sum-contact-to-gate {0.06 + 0.17 + 0.055 gives 0.285} -body {
    tokmere::rule_sum licon.diff.enclose.end licon.size licon.gate.space
} -result 0.285

# li.area is 0.0561, off the grid; nearest would give 0.055
test rule_sum-snaps-up {li.area alone gives 0.060} -body {
    tokmere::rule_sum li.area
} -result 0.060

test rule_sum-rejects-empty {no names fails} -body {
    tokmere::rule_sum
} -returnCodes error -result "tokmere::rule_sum: no rule named"

test rule_sum-rejects-unknown-name {unknown name fails} -body {
    tokmere::rule_sum licon.size licon.sizes
} -returnCodes error -result "tokmere::rule: no rule named 'licon.sizes'"

cleanupTests
