# ===========================================================================
# units.test  Capacitor and switch unit plans
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# Capacitor unit
# ---------------------------------------------------------------------------

# From rules.tcl, in um:
#   margin   (m3.capm.space - m3.capm.enclose) / 2 + m3.capm.enclose
#            (1.34 - 0.14) / 2 + 0.14                    0.740
#   pitch    side + 2 margin   5.0 + 1.48                6.480
#   plate    margin - m3.capm.enclose   0.74 - 0.14      0.600
#   contact  margin + capm.mimcc.enclose   0.74 + 0.08   0.820
test mim_plan-hand-geometry {default 5 um unit} -body {
    set plan [tokmere::mim_plan]
    lmap key {side margin pitch plate contact} {dict get $plan $key}
} -match numbers -result {5.0 0.740 6.480 0.600 0.820}

test mim_plan-at-minimum {side 1.0 passes} -body {
    dict get [tokmere::mim_plan 1.0] pitch
} -match numbers -result 2.480

test mim_plan-below-minimum {side 0.995 fails} -body {
    tokmere::mim_plan 0.995
} -returnCodes error -match glob -result "*side '0.995' is below 1.00 um"

test mim_plan-rejects-garbled-side {side 5um fails} -body {
    tokmere::mim_plan 5um
} -returnCodes error -match glob -result "*side '5um'*"

# ---------------------------------------------------------------------------
# Switch unit
# ---------------------------------------------------------------------------

test switch_plan-common-pitch {both fingers on the pfet margin} -body {
    set plan [tokmere::switch_plan 0.15]
    list [dict get $plan nfet margin] [dict get $plan pfet margin] [dict get $plan pitch]
} -match numbers -result {0.180 0.180 1.080}

# The pfet region starts where its mirrored poly pad clears the nfet pad:
#   nfet pc_y1      0.41 + 0.27 + 1.00 + 0.19 + 0.17                  2.040
#   nfet pad top    pc_y1 + licon.poly.enclose       2.040 + 0.05     2.090
#   pfet pad foot   height - pc_y1 - licon.poly.enclose
#                   3.440 - 3.265 - 0.05                              0.125
#   edge            2.090 + poly.space - 0.125       2.090 + 0.21 - 0.125   2.175
#   top             edge + pfet height               2.175 + 3.440    5.615
# The n-well, metal-1 and li clearances give 2.020, 2.065 and 2.035.
test switch_plan-hand-edge {poly pads set the pfet edge} -body {
    set plan [tokmere::switch_plan 0.15]
    list [dict get $plan edge] [dict get $plan top]
} -match numbers -result {2.175 5.615}

test switch_plan-rejects-short-gate {L 0.145 fails} -body {
    tokmere::switch_plan 0.145
} -returnCodes error -match glob -result "*length 0.145 is below*"

# Plate boxes of a unit at (6.48, 0): top at margin 0.74, bottom at plate 0.60
test mim_plates-offset-unit {second unit of a row} -body {
    set plates [tokmere::mim_plates [tokmere::mim_plan] 6.48 0.0]
    concat [dict get $plates top] [dict get $plates bottom]
} -match numbers -result {7.22 0.74 12.22 5.74 7.08 0.60 12.36 5.88}
