# ===========================================================================
# grid.test  Grid snapping and length suffixes of cell names
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# tokmere::snap
# ---------------------------------------------------------------------------

# The half step above 0.100 is 0.1025; these lie a tenth of a step either side
test snap-nearest-below-half-step {0.102 snaps down to 0.100} -body {
    tokmere::snap 0.102
} -result 0.100

test snap-nearest-past-half-step {0.103 snaps up to 0.105} -body {
    tokmere::snap 0.103
} -result 0.105

test snap-nearest-negative-past-half-step {-0.103 snaps to -0.105} -body {
    tokmere::snap -0.103
} -result -0.105

test snap-up-just-past-grid {0.1005 rounds up to 0.105} -body {
    tokmere::snap 0.1005 up
} -result 0.105

test snap-down-just-below-grid {0.1045 rounds down to 0.100} -body {
    tokmere::snap 0.1045 down
} -result 0.100

test snap-grid-value-stays-put {0.29 survives up and down} -body {
    list [tokmere::snap 0.29 up] [tokmere::snap 0.29 down]
} -result {0.290 0.290}

# The rounding allowance is 1e-6 of a step; 1e-7 um is twenty times that
test snap-up-past-rounding-allowance {0.2900001 rounds up to 0.295} -body {
    tokmere::snap 0.2900001 up
} -result 0.295

test snap-rejects-garbled-value {0.1x is not a number} -body {
    tokmere::snap 0.1x
} -returnCodes error -result "tokmere::snap: '0.1x' is not a number"

test snap-rejects-empty-value {empty value fails} -body {
    tokmere::snap {}
} -returnCodes error -result "tokmere::snap: '' is not a number"

test snap-rejects-unknown-mode {mode nearer fails} -body {
    tokmere::snap 0.1 nearer
} -returnCodes error -result "tokmere::snap: unknown mode 'nearer'"

# ---------------------------------------------------------------------------
# tokmere::on_grid
# ---------------------------------------------------------------------------

test on_grid-grid-value {0.29 is on grid} -body {
    tokmere::on_grid 0.29
} -result 1

test on_grid-tenth-step-off {0.2905 is off grid} -body {
    tokmere::on_grid 0.2905
} -result 0

test on_grid-rejects-garbled-value {abc fails} -body {
    tokmere::on_grid abc
} -returnCodes error -result "tokmere::on_grid: 'abc' is not a number"

# ---------------------------------------------------------------------------
# tokmere::length_suffix
# ---------------------------------------------------------------------------

test length_suffix-minimum-length {0.15 gives l0p15} -body {
    tokmere::length_suffix 0.15
} -result l0p15

test length_suffix-half-hundredth {0.155 is not a multiple of 0.01} -body {
    tokmere::length_suffix 0.155
} -returnCodes error -match glob -result "*not a multiple of 0.01 um"

test length_suffix-whole-micron {1 gives l1p00} -body {
    tokmere::length_suffix 1
} -result l1p00

test length_suffix-rejects-zero {0 is not a positive length} -body {
    tokmere::length_suffix 0
} -returnCodes error -match glob -result "*not a positive length"

test length_suffix-rejects-garbled-value {0.5um fails} -body {
    tokmere::length_suffix 0.5um
} -returnCodes error -match glob -result "*not a positive length"

# ---------------------------------------------------------------------------
# tokmere::unit_name
# ---------------------------------------------------------------------------

test unit_name-default-length {default length keeps the base name} -body {
    tokmere::unit_name tok_nfet_unit 0.150 0.15
} -result tok_nfet_unit

test unit_name-other-length {other length appends the suffix} -body {
    tokmere::unit_name tok_nfet_unit 0.5 0.15
} -result tok_nfet_unit_l0p50

test unit_name-rejects-garbled-length {length abc fails} -body {
    tokmere::unit_name tok_nfet_unit abc 0.15
} -returnCodes error -match glob -result *

cleanupTests
