# ===========================================================================
# amplifier.test  Amplifier sizes, tile rows and floor plan
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# Sizes of the memory-cell amplifier in design/slice_params.tcl
proc tokmere_tests::cell_sizes {args} {
    return [dict merge [dict create nin_m 10 nin_l 0.15 ncas_m 10 ncas_l 0.15 \
        pcas_m 6 pcas_l 0.15 pin_m 6 pin_l 0.15 cls_m 6] $args]
}

# ---------------------------------------------------------------------------
# tokmere::amplifier_row
# ---------------------------------------------------------------------------

# Inputs together at the named end, cascodes at the other
test amplifier_row-left {ten inputs left of ten cascodes} -body {
    tokmere::amplifier_row 10 10 left
} -result DAAAAAAAAAACCCCCCCCCCD

test amplifier_row-right {six inputs right of four cascodes} -body {
    tokmere::amplifier_row 6 4 right
} -result DCCCCAAAAAAD

# Unequal counts either way round
test amplifier_row-unequal {three inputs and five cascodes} -body {
    list [tokmere::amplifier_row 3 5 left] [tokmere::amplifier_row 5 3 left]
} -result {DAAACCCCCD DAAAAACCCD}

test amplifier_row-minimum {one unit of each} -body {
    tokmere::amplifier_row 1 1 right
} -result DCAD

test amplifier_row-side {side middle fails} -body {
    tokmere::amplifier_row 2 2 middle
} -returnCodes error -result "tokmere::amplifier_row: side 'middle' is not left or right"

test amplifier_row-zero-inputs {input count 0 fails} -body {
    tokmere::amplifier_row 0 4 left
} -returnCodes error -result "tokmere::amplifier_row: input count '0' is not a positive integer"

test amplifier_row-garbled-count {cascode count 4x fails} -body {
    tokmere::amplifier_row 4 4x left
} -returnCodes error -result "tokmere::amplifier_row: cascode count '4x' is not a positive integer"

# ---------------------------------------------------------------------------
# tokmere::amplifier_tile_nets
# ---------------------------------------------------------------------------

test amplifier_tile_nets-nfet {output riser alone facing the switches, input gate's at the far end} -body {
    set layout [tokmere::amplifier_tile_nets nfet 6 6]
    list [dict get $layout nets buses] [dict get $layout nets left] \
         [dict get $layout nets right] [dict get $layout ports]
} -result {{GN VBNC} {GN ND VBNC} OUT {VSS GN OUT ND VBNC}}

test amplifier_tile_nets-pfet {output riser alone facing the switches, input gate's at the far end} -body {
    set layout [tokmere::amplifier_tile_nets pfet 5 5]
    list [dict get $layout rows] [dict get $layout nets left] \
         [dict get $layout nets right] [dict get $layout nets roles A]
} -result {DCCCCCAAAAAD OUT {GP PD VBPC} {PD GP VDD}}

# The nfet tile's inputs lie at its left end, under their gate's riser
test amplifier_tile_nets-nfet-row {inputs at the gate riser's end} -body {
    dict get [tokmere::amplifier_tile_nets nfet 3 2] rows
} -result DAAACCD

# The cascode's source strap lies between the output strap and the input
# gate's bus in both tiles
test amplifier_tile_nets-straps {output on the lower strap} -body {
    lmap family {nfet pfet} {
        dict get [tokmere::amplifier_tile_nets $family 4 4] nets straps
    }
} -result {{ND OUT} {PD OUT}}

test amplifier_tile_nets-family {nfet_hv fails} -body {
    tokmere::amplifier_tile_nets nfet_hv 2 2
} -returnCodes error -result "tokmere::amplifier_tile_nets: family 'nfet_hv' is not nfet or pfet"

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

test amplifier_sizes-cell {contract sizes pass unchanged} -body {
    dict get [tokmere::amplifier_sizes [tokmere_tests::cell_sizes]] nin_m
} -result 10

test amplifier_sizes-two-units {cls_m 2 is one group each, the least} -body {
    dict get [tokmere::amplifier_sizes [tokmere_tests::cell_sizes cls_m 2]] cls_m
} -result 2

test amplifier_sizes-odd-units {cls_m 5 fails} -body {
    tokmere::amplifier_sizes [tokmere_tests::cell_sizes cls_m 5]
} -returnCodes error -match glob -result "tokmere::amplifier_sizes: cls_m 5 is odd*"

test amplifier_sizes-zero-units {cls_m 0 fails} -body {
    tokmere::amplifier_sizes [tokmere_tests::cell_sizes cls_m 0]
} -returnCodes error -result "tokmere::amplifier_sizes: cls_m '0' is not a positive integer"

test amplifier_sizes-leading-zero {08 is eight, not octal} -body {
    dict get [tokmere::amplifier_sizes [tokmere_tests::cell_sizes pin_m 08]] pin_m
} -result 8

test amplifier_sizes-garbled-count {ncas_m 6x fails} -body {
    tokmere::amplifier_sizes [tokmere_tests::cell_sizes ncas_m 6x]
} -returnCodes error -result "tokmere::amplifier_sizes: ncas_m '6x' is not a positive integer"

test amplifier_sizes-garbled-length {pin_l short fails} -body {
    tokmere::amplifier_sizes [tokmere_tests::cell_sizes pin_l short]
} -returnCodes error -result "tokmere::amplifier_sizes: pin_l 'short' is not a positive length"

test amplifier_sizes-missing {no nin_l fails} -body {
    tokmere::amplifier_sizes [dict remove [tokmere_tests::cell_sizes] nin_l]
} -returnCodes error -result "tokmere::amplifier_sizes: no size nin_l"

test amplifier_sizes-not-a-dict {odd word count fails} -body {
    tokmere::amplifier_sizes {nin_m 10 nin_l}
} -returnCodes error -result "tokmere::amplifier_sizes: sizes 'nin_m 10 nin_l' are not a dict"

# Lengths differing either way round
test amplifier_sizes-lengths-differ {nin_l 0.15 with ncas_l 0.50 fails} -body {
    tokmere::amplifier_sizes [tokmere_tests::cell_sizes ncas_l 0.50]
} -returnCodes error -match glob -result "*nin_l 0.15 and ncas_l 0.50 differ*"

test amplifier_sizes-lengths-differ-reversed {pin_l 0.50 with pcas_l 0.15 fails} -body {
    tokmere::amplifier_sizes [tokmere_tests::cell_sizes pin_l 0.50]
} -returnCodes error -match glob -result "*pin_l 0.50 and pcas_l 0.15 differ*"

test slice_amplifier_sizes-reads {fields under a prefix} -setup {
    namespace eval ::tokmere::slice {}
    foreach {field value} [tokmere_tests::cell_sizes nin_m 4] {
        set ::tokmere::slice::probe_$field $value
    }
} -body {
    dict get [tokmere::slice_amplifier_sizes probe] nin_m
} -cleanup {
    foreach variable [info vars ::tokmere::slice::probe_*] {
        unset $variable
    }
} -result 4

test slice_amplifier_sizes-missing {no such prefix fails} -body {
    tokmere::slice_amplifier_sizes absent
} -returnCodes error -result "tokmere::slice_amplifier_sizes: no sizing variable absent_nin_m"

# ---------------------------------------------------------------------------
# tokmere::amplifier_plan, memory-cell sizes
# ---------------------------------------------------------------------------

# Array of 6 groups on the 6.48 um pitch: GN leaves at column edge 6, GP
# at edge 7, the middle, and the top-plate strap at 6.5 x 6.48
test amplifier_plan-exits {exit columns} -body {
    set plan [tokmere::amplifier_plan [tokmere_tests::cell_sizes]]
    list [dict get $plan cln] [dict get $plan clp] \
         {*}[lmap key {gn_x gp_x vg_x} {dict get $plan $key}]
} -match glob -result {{1 3 5} {2 4 6} 38.88* 45.36* 42.12*}

# The switch A column sits 0.18 + 0.06 + 0.085 = 0.325 into its unit.
#   switch 1      38.88 - 0.325                                   38.555
#   nfet tile     38.555 - out space 2.00
#                 - (width 22 x 0.99 + OUT riser 0.165
#                    + half the riser 0.165)                      14.445
#   switch 2      45.36 - 0.325                                   45.035
#   pfet tile     45.035 + unit 1.08 + nwell.space 1.27           47.385
test amplifier_plan-row {origins along the device row} -body {
    set plan [tokmere::amplifier_plan [tokmere_tests::cell_sizes]]
    list [dict get $plan nfet x] [dict get $plan switch1_x] \
         [dict get $plan switch2_x] [dict get $plan pfet x]
} -match numbers -result {14.445 38.555 45.035 47.385}

# OUT track half the 0.49 metal-3 pad under y = 0. Gate tracks over the
# switch top 5.615 by m1.space 0.14 and half the 0.32 via1 pad; the array
# 0.245 + capm.11 1.34 - mim margin 0.74 above
test amplifier_plan-heights {tracks and array} -body {
    set plan [tokmere::amplifier_plan [tokmere_tests::cell_sizes]]
    lmap key {out_y gate_y array_y top} {dict get $plan $key}
} -match numbers -result {-0.245 5.915 6.76 39.16}

# floor((14.445 - 0.14 - 0.16) / 6.48) = 2
test amplifier_plan-dummy-tie {bridge of row 0 left of the nfet tile} -body {
    set plan [tokmere::amplifier_plan [tokmere_tests::cell_sizes]]
    list [dict get $plan dummy_x] [dict get $plan dummy_y]
} -match numbers -result {12.96 10.0}

# Hold sizes: 14 units of 1.34 um, 38.555 - 2.00 - (18.76 + 0.165 + 0.165)
test amplifier_plan-hold-nfet {L 0.50 tile origin} -body {
    set sizes [dict create nin_m 6 nin_l 0.50 ncas_m 6 ncas_l 0.50 \
        pcas_m 5 pcas_l 0.50 pin_m 5 pin_l 0.50 cls_m 6]
    dict get [tokmere::amplifier_plan $sizes] nfet x
} -match numbers -result 17.465

# Two groups put GN at 12.96 um, which leaves no room for 22 nfet units
test amplifier_plan-small-array {two groups under a wide tile fail} -body {
    tokmere::amplifier_plan [tokmere_tests::cell_sizes cls_m 2]
} -returnCodes error -result "tokmere::amplifier_plan: no bridge of the dummy ring lies left of the nfet tile"

# The innermost CLN line starts at 5.5 x 6.48 + offset - 0.185, and the
# exit at 38.88 needs 0.16 of it for its pad: an offset of 3.265 at most
test amplifier_plan-stub-offset-at-limit {offset 3.26 passes} -setup {
    set saved $tokmere::caparray_stub_offset
    set tokmere::caparray_stub_offset 3.26
} -body {
    dict get [tokmere::amplifier_plan [tokmere_tests::cell_sizes]] gn_x
} -cleanup {
    set tokmere::caparray_stub_offset $saved
} -match numbers -result 38.88

test amplifier_plan-stub-offset-past-limit {offset 3.27 moves line 5 off the exit} -setup {
    set saved $tokmere::caparray_stub_offset
    set tokmere::caparray_stub_offset 3.27
} -body {
    tokmere::amplifier_plan [tokmere_tests::cell_sizes]
} -cleanup {
    set tokmere::caparray_stub_offset $saved
} -returnCodes error -match glob -result "tokmere::amplifier_plan: the GN exit at 38.88* um misses line 5"

test amplifier_plan-bad-sizes {size errors pass through} -body {
    tokmere::amplifier_plan [tokmere_tests::cell_sizes cls_m 3]
} -returnCodes error -match glob -result "tokmere::amplifier_sizes: cls_m 3 is odd*"

cleanupTests
