# ===========================================================================
# stack.test  Series stack plans and their device lines
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# tokmere::stack_plan
# ---------------------------------------------------------------------------

# nfet L 1.00: pitch 2 x 0.135 + 2 x 0.285 + 1.00 = 1.84 um
test stack_plan-nets {three units from D to the rail, right to left} -body {
    dict get [tokmere::stack_plan nfet 1.00 3] units
} -match glob -result {{1 5.52* D N1} {2 3.68* N1 N2} {3 1.84* N2 VSS}}

test stack_plan-one-unit {one unit joins D to the rail} -body {
    dict get [tokmere::stack_plan nfet 1.00 1] units
} -match glob -result {{1 1.84* D VSS}}

test stack_plan-pfet-rail {pfet stacks end on VDD} -body {
    lindex [dict get [tokmere::stack_plan pfet 1.00 2] units] end 3
} -result VDD

# Drain column 1.43 to 1.69 um, source column 0.15 to 0.41 um, diffusion
# 0.68 to 1.68 um: the first jumper runs from 1.84 + 1.43 to 3.68 + 0.41
test stack_plan-jumpers {one jumper between each pair of neighbours} -body {
    set plan [tokmere::stack_plan nfet 1.00 4]
    list [llength [dict get $plan jumpers]] {*}[lindex [dict get $plan jumpers] 0]
} -match numbers -result {3 3.27 0.68 4.09 1.68}

test stack_plan-width {a dummy at each end} -body {
    dict get [tokmere::stack_plan nfet 1.00 14] width
} -match numbers -result 29.44

# D on the drain column of the rightmost unit, at 3 x 1.84 um
test stack_plan-drain-port {D sits on unit 1} -body {
    lrange [dict get [tokmere::stack_plan nfet 1.00 3] ports D] 0 2
} -match numbers -result {6.95 0.68 7.21}

test stack_plan-bad-family {a thick-oxide family fails} -body {
    tokmere::stack_plan nfet_hv 1.00 3
} -returnCodes error -result {tokmere::stack_plan: family 'nfet_hv' is not nfet or pfet}

test stack_plan-zero-count {no unit fails} -body {
    tokmere::stack_plan nfet 1.00 0
} -returnCodes error -result {tokmere::stack_plan: count '0' is not a positive integer}

test stack_plan-garbled-count {a count that is no integer fails} -body {
    tokmere::stack_plan pfet 1.00 3x
} -returnCodes error -result {tokmere::stack_plan: count '3x' is not a positive integer}

# ---------------------------------------------------------------------------
# tokmere::stack_devices
# ---------------------------------------------------------------------------

test stack_devices-lines {units from D, then both dummies on the rail} -body {
    tokmere::stack_devices [tokmere::stack_plan pfet 1.00 2]
} -result {{XM1 D G N1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1}\
{XM2 N1 G VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1}\
{XM3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1}\
{XM4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1}}

cleanupTests
