# ===========================================================================
# tile.test  Mirror and pair arrangements, centroids and tile plans
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

proc tokmere_tests::plan_of {family length layout} {
    return [tokmere::tile_plan $family $length [dict get $layout rows] [dict get $layout nets]]
}

# Nets of a one-unit test tile with the given straps
proc tokmere_tests::strap_nets {straps} {
    return [dict create roles [list A [list [lindex $straps 0] G [lindex $straps end]]] \
        body B straps $straps buses G left [concat $straps G] right {}]
}

# ---------------------------------------------------------------------------
# tokmere::spread
# ---------------------------------------------------------------------------

# Position k of the left half is floor((2k + 1) n / 2a), mirrored about the
# middle. Two inputs among 8 outputs, n = 10: floor(10 / 4) = 2, mirror 7.
test spread-two-in-eight {1:4 mirror of two input units} -body {
    tokmere::spread 2 8
} -result BBABBBBABB

# n = 5: floor(5 / 2) = 2, the middle
test spread-one-in-four {odd input count takes the middle} -body {
    tokmere::spread 1 4
} -result BBABB

# n = 9: floor(9 / 6) = 1, mirror 7; floor(27 / 6) = 4, the middle
test spread-three-in-six {three inputs} -body {
    tokmere::spread 3 6
} -result BABBABBAB

# n = 4: floor(4 / 4) = 1, mirror 2
test spread-two-in-two {1:1 mirror} -body {
    tokmere::spread 2 2
} -result BAAB

# n = 6: floor(6 / 8) = 0, mirror 5; floor(18 / 8) = 2, mirror 3
test spread-more-inputs-than-outputs {four inputs among two outputs} -body {
    tokmere::spread 4 2
} -result ABAABA

test spread-shares-centroid {every count pair that is not both odd} -body {
    set bad {}
    for {set inputs 1} {$inputs <= 8} {incr inputs} {
        for {set outputs 1} {$outputs <= 24} {incr outputs} {
            if {$inputs % 2 && $outputs % 2} {
                continue
            }
            set row [tokmere::spread $inputs $outputs]
            lassign [tokmere::moments [list $row] A] count_a sum_a
            lassign [tokmere::moments [list $row] B] count_b sum_b
            if {$count_a != $inputs || $count_b != $outputs
                || $sum_a * $outputs != $sum_b * $inputs} {
                lappend bad "$inputs $outputs $row"
            }
        }
    }
    set bad
} -result {}

test spread-rejects-both-odd {one input and three outputs} -body {
    tokmere::spread 1 3
} -returnCodes error -match glob -result "*1 input and 3 output units are both odd*"

# n = 5: floor(5 / 4) = 1, mirror 3
test spread-two-in-three-passes {one step past both odd} -body {
    tokmere::spread 2 3
} -result BABAB

test spread-rejects-zero-inputs {input count 0} -body {
    tokmere::spread 0 4
} -returnCodes error -result "tokmere::spread: input count '0' is not a positive integer"

test spread-rejects-garbled-count {output count 4x} -body {
    tokmere::spread 2 4x
} -returnCodes error -result "tokmere::spread: output count '4x' is not a positive integer"

# ---------------------------------------------------------------------------
# Centroids and pair patterns
# ---------------------------------------------------------------------------

# A at (0, 0) (3, 0) (1, 1) (2, 1), B at (1, 0) (2, 0) (0, 1) (3, 1)
test centroid-two-row-pattern {both letters at (1.5, 0.5)} -body {
    concat [tokmere::centroid {ABBA BAAB} A] [tokmere::centroid {ABBA BAAB} B]
} -match numbers -result {1.5 0.5 1.5 0.5}

test centroid-rejects-missing-letter {no C in ABBA} -body {
    tokmere::centroid {ABBA} C
} -returnCodes error -result "tokmere::centroid: no unit 'C' in the pattern"

test pair_pattern-abba {one row passes} -body {
    tokmere::pair_pattern {ABBA}
} -result ABBA

test pair_pattern-two-rows {ABBA over BAAB passes} -body {
    tokmere::pair_pattern {ABBA BAAB}
} -result {ABBA BAAB}

test pair_pattern-cross {AB over BA passes} -body {
    tokmere::pair_pattern {AB BA}
} -result {AB BA}

# A at 0 + 2, B at 1 + 3
test pair_pattern-rejects-abab {interleaved row has no common centroid} -body {
    tokmere::pair_pattern {ABAB}
} -returnCodes error -match glob -result "*centroids of 'ABAB' differ, A at (1.0, 0.0) and B at (2.0, 0.0)"

# Columns balance (x sums 12 and 12) but rows do not: A rows 0 + 0 + 1 + 1
# + 4 x 2 = 10, B rows 0 + 0 + 1 + 1 + 4 x 3 = 14
test pair_pattern-rejects-row-offset {x centroids agree, y centroids differ} -body {
    tokmere::pair_pattern {ABBA ABBA AAAA BBBB}
} -returnCodes error -match glob -result "*A at (1.5, 1.25) and B at (1.5, 1.75)"

test pair_pattern-rejects-unequal-counts {ABBBA} -body {
    tokmere::pair_pattern {ABBBA}
} -returnCodes error -result "tokmere::pair_pattern: pattern 'ABBBA' holds 2 A and 3 B units"

test pair_pattern-rejects-other-letter {ABCA} -body {
    tokmere::pair_pattern {ABCA}
} -returnCodes error -result "tokmere::pair_pattern: row 'ABCA' holds letters other than A and B"

test pair_pattern-rejects-lower-case {abba} -body {
    tokmere::pair_pattern {abba}
} -returnCodes error -result "tokmere::pair_pattern: row 'abba' holds letters other than A and B"

test pair_pattern-rejects-unequal-rows {ABBA over BAB} -body {
    tokmere::pair_pattern {ABBA BAB}
} -returnCodes error -result "tokmere::pair_pattern: rows 'ABBA' and 'BAB' differ in length"

test pair_pattern-rejects-empty {no rows} -body {
    tokmere::pair_pattern {}
} -returnCodes error -result "tokmere::pair_pattern: pattern '' is not a list of rows"

test pair_pattern-rejects-garbled-list {unmatched brace} -body {
    tokmere::pair_pattern "\{ABBA"
} -returnCodes error -result "tokmere::pair_pattern: pattern '{ABBA' is not a list of rows"

# ---------------------------------------------------------------------------
# Mirror and pair nets
# ---------------------------------------------------------------------------

test mirror_plan_nets-row {dummies at both ends of 2 + 8 units} -body {
    dict get [tokmere::mirror_plan_nets nfet 2 4] rows
} -result DBBABBBBABBD

test mirror_plan_nets-ports {rail follows the family} -body {
    list [dict get [tokmere::mirror_plan_nets nfet 2 4] ports] \
         [dict get [tokmere::mirror_plan_nets pfet 2 4] ports]
} -result {{IN OUT VSS} {IN OUT VDD}}

test mirror_plan_nets-rejects-both-odd {1:3 of one input unit} -body {
    tokmere::mirror_plan_nets nfet 1 3
} -returnCodes error -match glob -result "tokmere::mirror: 1 input and 3 output units are both odd*"

test mirror_plan_nets-odd-input-even-ratio {1:2 of one input unit passes} -body {
    dict get [tokmere::mirror_plan_nets nfet 1 2] rows
} -result DBABD

test mirror_plan_nets-rejects-zero-ratio {RATIO 0} -body {
    tokmere::mirror_plan_nets nfet 2 0
} -returnCodes error -result "tokmere::mirror: RATIO '0' is not a positive integer"

test mirror_plan_nets-rejects-garbled-inputs {INPUT_UNITS two} -body {
    tokmere::mirror_plan_nets nfet two 4
} -returnCodes error -result "tokmere::mirror: INPUT_UNITS 'two' is not a positive integer"

test mirror_plan_nets-rejects-fractional-ratio {RATIO 2.5} -body {
    tokmere::mirror_plan_nets nfet 2 2.5
} -returnCodes error -result "tokmere::mirror: RATIO '2.5' is not a positive integer"

test pair_plan_nets-rows {dummies at both ends of every row} -body {
    dict get [tokmere::pair_plan_nets {ABBA BAAB}] rows
} -result {DABBAD DBAABD}

test pair_plan_nets-rejects-bad-pattern {error passes through} -body {
    tokmere::pair_plan_nets {AABB}
} -returnCodes error -match glob -result "tokmere::pair_pattern: centroids of 'AABB' differ*"

test check_tile_arguments-rejects-hv-family {nfet_hv has no tiling} -body {
    tokmere::check_tile_arguments tokmere::mirror tok_mirror_x nfet_hv
} -returnCodes error -result "tokmere::mirror: family 'nfet_hv' is not nfet or pfet"

test check_tile_arguments-rejects-bad-name {name with a space} -body {
    tokmere::check_tile_arguments tokmere::pair {tok pair} nfet
} -returnCodes error -result "tokmere::pair: 'tok pair' is not a cell name"

# ---------------------------------------------------------------------------
# Hand-computed pair plan, nfet at L 0.15, pattern ABBA
# ---------------------------------------------------------------------------

# From rules.tcl and the via2 rules of tile.tcl, in um:
#   via1 tile     via1.size + 2 m1.via1.enclose     0.15 + 0.11            0.26
#   via1 reach    m1.via1.enclose.end - enclose     0.085 - 0.055          0.03
#   via2 tile     via2.size + 2 m2.via2.enclose     0.20 + 0.08            0.28
#   track pitch   half via1 tile + m2.space + half via2 tile
#                                                   0.13 + 0.14 + 0.14     0.41
#   track DA      diff_y1 - reach - half tile       1.68 - 0.03 - 0.13     1.52
#   track DB      1.52 - 0.41                                              1.11
#   track S       1.11 - 0.41                                              0.70
#   column_y0     min(diff_y0, 0.70 - 0.13 - 0.03)  min(0.68, 0.54)        0.54
#   pad via       gate pad 1.84 to 2.07, mid 1.955, +- 0.13   1.825 to 2.085
#   bus GA        pad via top + half tile           2.085 + 0.13           2.215
#   bus GB        2.215 + 0.41                                             2.625
test tile_plan-pair-lines {tracks, columns, pad via and buses} -body {
    set plan [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]]
    concat [dict values [dict get $plan tracks]] [dict get $plan column_y0] \
           [dict get $plan pad_via] [dict values [dict get $plan buses]]
} -match numbers -result {1.52 1.11 0.70 0.54 1.825 2.085 2.215 2.625}

# Row pitch is the largest of:
#   unit height                                                            2.215
#   GB stub top + m1.space - rail foot   2.625 + 0.16 + 0.14 - 0.06        2.865
#   GB top + m2.space - S bottom         2.625 + 0.14 + 0.14 - 0.56        2.345
test tile_plan-pair-row-pitch {far gate stub sets the pitch} -body {
    dict get [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]] row_pitch
} -match numbers -result 2.865

# Six units of 0.99 give a row 5.94 wide. Risers are 0.33 wide on a pitch
# of 0.33 + m3.space 0.30 = 0.63, flush with the row ends:
#   DA -0.165, GA -0.795, S -1.425; DB 6.105, GB 6.735, S 7.365
test tile_plan-pair-risers {three risers at each end} -body {
    set plan [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]]
    list [format %.3f [dict get $plan width]] {*}[lmap riser [dict get $plan risers] {
        list [lindex $riser 0] [format %.3f [lindex $riser 1]]
    }]
} -result {5.940 {DA -0.165} {GA -0.795} {S -1.425} {DB 6.105} {GB 6.735} {S 7.365}}

# Vias reach 0.13 + 0.03 = 0.16, risers 0.14 + 0.045 = 0.185 each side.
#   DA  A drains at 0.99 + 0.71 and 3.96 + 0.71; riser -0.165   -0.35 to 4.83
#   DB  B drains at 1.98 + 0.71 and 2.97 + 0.71; riser 6.105     2.53 to 6.29
#   S   sources from 0.99 + 0.28 to 3.96 + 0.28; risers -1.425 and 7.365
#                                                                -1.61 to 7.55
test tile_plan-pair-strap-spans {strap ends} -body {
    set spans [dict get [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]] strap_spans]
    concat {*}[lmap net {DA DB S} {dict get $spans [list 0 $net]}]
} -match numbers -result {-0.35 4.83 2.53 6.29 -1.61 7.55}

# GA  A gates at 0.99 + 0.495 and 3.96 + 0.495; riser -0.795    -0.98 to 4.615
# GB  B gates at 1.98 + 0.495 and 2.97 + 0.495; riser 6.735     2.315 to 6.92
test tile_plan-pair-bus-spans {bus ends} -body {
    set spans [dict get [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]] bus_spans]
    concat {*}[lmap net {GA GB} {dict get $spans [list 0 $net]}]
} -match numbers -result {-0.98 4.615 2.315 6.92}

# Risers from the S via2 foot to the GB via2 head, metal 3 0.025 past them:
#   0.70 - 0.14 - 0.025 = 0.535 to 2.625 + 0.14 + 0.025 = 2.79
test tile_plan-pair-riser-height {riser ends and cell top} -body {
    set plan [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]]
    lmap key {riser_y0 riser_y1 top} {dict get $plan $key}
} -match numbers -result {0.535 2.79 2.79}

# Second row at 2.865; its risers stop at 2.865 + 2.79 = 5.655
test tile_plan-pair-two-rows {units and risers of ABBA over BAAB} -body {
    set plan  [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA BAAB}]]
    set units [dict get $plan units]
    list [lmap unit [lrange $units 6 8] {lindex $unit 4}] \
         [lmap value [concat {*}[lmap unit [lrange $units 6 8] {lrange $unit 0 3}]] {format %.3f $value}] \
         [format %.3f [dict get $plan riser_y1]]
} -result {{D B A} {1.000 0.000 0.000 2.865 1.000 1.000 0.990 2.865 1.000 2.000 1.980 2.865} 5.655}

# ---------------------------------------------------------------------------
# Hand-computed mirror plan, nfet at L 0.50, 2 inputs at 1:4
# ---------------------------------------------------------------------------

# Two straps reach down to 1.11 - 0.16 = 0.95, above diff_y0 0.68, so the
# columns keep their own foot. One bus leaves the row pitch at the height:
#   GA stub free, pad via top + m1.space - rail foot   2.085 + 0.14 - 0.06   2.165
#   IN bus top + m2.space - OUT bottom   2.215 + 0.14 + 0.14 - 0.97          1.525
test tile_plan-mirror-lines {columns stay, height sets the pitch} -body {
    set plan [tokmere_tests::plan_of nfet 0.50 [tokmere::mirror_plan_nets nfet 2 4]]
    concat [dict values [dict get $plan tracks]] [dict get $plan column_y0] \
           [dict get $plan row_pitch] [dict get $plan pitch] [dict get $plan width]
} -match numbers -result {1.52 1.11 0.68 2.215 1.34 16.08}

# IN drains at columns 3 and 8: 4.02 + 1.06 and 10.72 + 1.06
#   IN strap   riser -0.165 - 0.185 = -0.35 to 11.78 + 0.16 = 11.94
#   IN bus     riser -0.35 to the last gate 13.40 + 0.67 + 0.16 = 14.23
#   OUT strap  first drain 1.34 + 1.06 - 0.16 = 2.24 to riser 16.245 + 0.185 = 16.43
test tile_plan-mirror-spans {diode strap, bus and output strap} -body {
    set plan [tokmere_tests::plan_of nfet 0.50 [tokmere::mirror_plan_nets nfet 2 4]]
    concat [dict get $plan strap_spans {0 IN}] [dict get $plan bus_spans {0 IN}] \
           [dict get $plan strap_spans {0 OUT}] [lmap riser [dict get $plan risers] {lindex $riser 1}]
} -match numbers -result {-0.35 11.94 -0.35 14.23 2.24 16.43 -0.165 16.245}

# pfet L 0.50: diff_y1 2.86 gives tracks 2.70 and 2.29; gate pad 3.065 to
# 3.295 gives the pad via 3.05 to 3.31 and the bus at 3.44
test tile_plan-pfet-mirror-lines {pfet tracks and bus} -body {
    set plan [tokmere_tests::plan_of pfet 0.50 [tokmere::mirror_plan_nets pfet 2 4]]
    concat [dict values [dict get $plan tracks]] [dict get $plan pad_via] \
           [dict values [dict get $plan buses]] [dict get $plan column_y0]
} -match numbers -result {2.70 2.29 3.05 3.31 3.44 0.86}

# ---------------------------------------------------------------------------
# Strap limits
# ---------------------------------------------------------------------------

# nfet: the third track at 0.70 needs columns from 0.54, above the rail top
# 0.35 + m1.space 0.14 = 0.49; a fourth at 0.29 would need 0.13
test tile_plan-nfet-three-straps {three straps fit} -body {
    dict get [tokmere::tile_plan nfet 0.15 {A} [tokmere_tests::strap_nets {P Q R}]] column_y0
} -match numbers -result 0.54

test tile_plan-nfet-four-straps {a fourth strap does not fit} -body {
    tokmere::tile_plan nfet 0.15 {A} [tokmere_tests::strap_nets {P Q R T}]
} -returnCodes error -result "tokmere::tile_plan: 4 straps do not fit on the nfet unit"

# pfet: the fifth track at 2.70 - 4 x 0.41 = 1.06 needs 0.90, above 0.53 +
# 0.14 = 0.67; a sixth at 0.65 would need 0.49
test tile_plan-pfet-five-straps {five straps fit} -body {
    dict get [tokmere::tile_plan pfet 0.15 {A} [tokmere_tests::strap_nets {P Q R T U}]] column_y0
} -match numbers -result 0.86

test tile_plan-pfet-six-straps {a sixth strap does not fit} -body {
    tokmere::tile_plan pfet 0.15 {A} [tokmere_tests::strap_nets {P Q R T U V}]
} -returnCodes error -result "tokmere::tile_plan: 6 straps do not fit on the pfet unit"

# ---------------------------------------------------------------------------
# Plan arguments
# ---------------------------------------------------------------------------

test tile_plan-rejects-hv-family {nfet_hv} -body {
    tokmere::tile_plan nfet_hv 0.50 {A} [tokmere_tests::strap_nets {P}]
} -returnCodes error -result "tokmere::tile_plan: family 'nfet_hv' is not nfet or pfet"

test tile_plan-rejects-short-gate {L 0.145} -body {
    tokmere_tests::plan_of nfet 0.145 [tokmere::pair_plan_nets {ABBA}]
} -returnCodes error -match glob -result "*nfet length 0.145 is below*"

test tile_plan-rejects-garbled-length {L 0.5um} -body {
    tokmere_tests::plan_of nfet 0.5um [tokmere::pair_plan_nets {ABBA}]
} -returnCodes error -match glob -result "*0.5um*"

test tile_plan-rejects-letter-without-role {C in a row} -body {
    tokmere::tile_plan nfet 0.15 {DACD} [dict get [tokmere::pair_plan_nets {AB BA}] nets]
} -returnCodes error -result "tokmere::tile_plan: letter 'C' has no role"

test tile_plan-rejects-loose-dummy {dummy drain off the rail} -body {
    set nets [dict get [tokmere::pair_plan_nets {ABBA}] nets]
    dict set nets roles D {DA B B}
    tokmere::tile_plan nfet 0.15 {DABBAD} $nets
} -returnCodes error -result "tokmere::tile_plan: dummy 'D' has a terminal off the rail"

test tile_plan-rejects-net-without-riser {GB with no riser} -body {
    set nets [dict get [tokmere::pair_plan_nets {ABBA}] nets]
    dict set nets right {DB S}
    tokmere::tile_plan nfet 0.15 {DABBAD} $nets
} -returnCodes error -result "tokmere::tile_plan: net GB has no riser"

test tile_plan-rejects-missing-key {nets without buses} -body {
    tokmere::tile_plan nfet 0.15 {A} [dict remove [tokmere_tests::strap_nets {P}] buses]
} -returnCodes error -result "tokmere::tile_plan: nets hold no 'buses'"

# ---------------------------------------------------------------------------
# Device lines
# ---------------------------------------------------------------------------

test tile_devices-pfet-mirror {1:2 mirror of one pfet input unit} -body {
    tokmere::tile_devices [tokmere_tests::plan_of pfet 0.50 [tokmere::mirror_plan_nets pfet 1 2]]
} -result [list \
    "XM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5" \
    "XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5" \
    "XM3 IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5" \
    "XM4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5" \
    "XM5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5"]

test tile_devices-nfet-pair {ABBA at L 0.15} -body {
    lrange [tokmere::tile_devices [tokmere_tests::plan_of nfet 0.15 [tokmere::pair_plan_nets {ABBA}]]] 0 2
} -result [list \
    "XM1 B B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15" \
    "XM2 DA GA S B sky130_fd_pr__nfet_01v8 W=1 L=0.15" \
    "XM3 DB GB S B sky130_fd_pr__nfet_01v8 W=1 L=0.15"]

cleanupTests
