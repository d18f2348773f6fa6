# ===========================================================================
# draw.test  Placement of local rectangles into cell coordinates
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# Every test starts from the default placement and puts the old one back
proc tokmere_tests::save_place {} {
    variable saved_place $tokmere::place
    set tokmere::place {dx 0.0 dy 0.0 mirror 0}
}

proc tokmere_tests::restore_place {} {
    variable saved_place
    set tokmere::place $saved_place
}

# ---------------------------------------------------------------------------
# tokmere::to_cell
# ---------------------------------------------------------------------------

test to_cell-default-placement {rectangle passes through, snapped} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.1 0.2 0.5 0.6
} -cleanup {
    tokmere_tests::restore_place
} -result {0.100 0.200 0.500 0.600}

test to_cell-snaps-to-grid {0.1024 and 0.5026 snap to 0.100 and 0.505} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.1024 0.2 0.5026 0.6
} -cleanup {
    tokmere_tests::restore_place
} -result {0.100 0.200 0.505 0.600}

test to_cell-rejects-zero-width {x1 == x0 fails} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.1 0.2 0.1 0.6
} -cleanup {
    tokmere_tests::restore_place
} -returnCodes error -result "tokmere: empty rectangle 0.1 0.2 0.1 0.6"

test to_cell-one-step-wide {x1 one grid step past x0 passes} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.1 0.2 0.105 0.6
} -cleanup {
    tokmere_tests::restore_place
} -result {0.100 0.200 0.105 0.600}

test to_cell-rejects-zero-height {y1 == y0 fails} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.1 0.6 0.5 0.6
} -cleanup {
    tokmere_tests::restore_place
} -returnCodes error -result "tokmere: empty rectangle 0.1 0.6 0.5 0.6"

test to_cell-rejects-swapped-corners {x1 < x0 fails} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.5 0.2 0.1 0.6
} -cleanup {
    tokmere_tests::restore_place
} -returnCodes error -match glob -result "tokmere: empty rectangle*"

test to_cell-rejects-garbled-value {x1 abc fails} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::to_cell 0.1 0.2 abc 0.6
} -cleanup {
    tokmere_tests::restore_place
} -returnCodes error -match glob -result *

# ---------------------------------------------------------------------------
# tokmere::placed
# ---------------------------------------------------------------------------

test placed-offset {origin at (1.0, 3.0) shifts the rectangle} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::placed 1.0 3.0 0 {
        tokmere::to_cell 0.1 0.2 0.5 0.6
    }
} -cleanup {
    tokmere_tests::restore_place
} -result {1.100 3.200 1.500 3.600}

# Mirrored in y: y0 = 3.0 - 0.6 = 2.4, y1 = 3.0 - 0.2 = 2.8
test placed-mirror {mirror 1 flips y about the origin} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::placed 1.0 3.0 1 {
        tokmere::to_cell 0.1 0.2 0.5 0.6
    }
} -cleanup {
    tokmere_tests::restore_place
} -result {1.100 2.400 1.500 2.800}

test placed-restores-after-body {placement returns to the default} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::placed 1.0 3.0 1 {
        tokmere::to_cell 0.1 0.2 0.5 0.6
    }
    list $tokmere::place [tokmere::to_cell 0.1 0.2 0.5 0.6]
} -cleanup {
    tokmere_tests::restore_place
} -result {{dx 0.0 dy 0.0 mirror 0} {0.100 0.200 0.500 0.600}}

test placed-restores-after-error {error passes through, placement restored} -setup {
    tokmere_tests::save_place
} -body {
    set code [catch {
        tokmere::placed 1.0 3.0 1 {
            error "drawing failed"
        }
    } message]
    list $code $message $tokmere::place
} -cleanup {
    tokmere_tests::restore_place
} -result {1 {drawing failed} {dx 0.0 dy 0.0 mirror 0}}

test placed-restores-outer-placement {inner placement ends, outer one returns} -setup {
    tokmere_tests::save_place
} -body {
    tokmere::placed 1.0 3.0 1 {
        tokmere::placed 2.0 0.0 0 {
            tokmere::to_cell 0.1 0.2 0.5 0.6
        }
        tokmere::to_cell 0.1 0.2 0.5 0.6
    }
} -cleanup {
    tokmere_tests::restore_place
} -result {1.100 2.400 1.500 2.800}

test placed-runs-in-caller-scope {body sees the caller's variables} -setup {
    tokmere_tests::save_place
} -body {
    set x1 0.5
    tokmere::placed 1.0 0.0 0 {
        tokmere::to_cell 0.1 0.2 $x1 0.6
    }
} -cleanup {
    tokmere_tests::restore_place
} -result {1.100 0.200 1.500 0.600}

cleanupTests
