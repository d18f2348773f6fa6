# ===========================================================================
# channel.test  Routing channel plans and their clearance checks
# ===========================================================================

source [file join [file dirname [info script]] support.tcl]

# ---------------------------------------------------------------------------
# tokmere::channel_plan
# ---------------------------------------------------------------------------

test channel_plan-track-order {unused nets take no track} -body {
    set plan [tokmere::channel_plan 10.0 {A B C} {
        {C m3 0.0 0.0 0.33 5.0} {A m3 2.0 0.0 2.33 5.0}}]
    dict get $plan tracks
} -result {A 10.0 C 10.7}

# The line ends 0.1 + 0.09 um above its track, where via3's cut ends
test channel_plan-riser-line {a riser continues from its top} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A metal3 0.0 0.0 0.33 5.0}}]
    lindex [dict get $plan lines] 0 1
} -match numbers -result {0.0 5.0 0.33 10.19}

test channel_plan-via-stack {a metal-1 port gets a via stack at its centre} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A m1 1.0 2.0 1.4 2.2}}]
    list {*}[lrange [lindex [dict get $plan stacks] 0] 1 2] {*}[lindex [dict get $plan lines] 0 1]
} -match numbers -result {1.2 2.1 1.035 2.1 1.365 10.19}

# 0.24 um2 over 0.33 um needs 0.727 um, 2 x 0.365 snapped up
test channel_plan-lone-track {a one-via track meets the metal-4 area} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.33 5.0}}]
    dict get $plan boxes A
} -match numbers -result {-0.2 9.835 0.53 10.165}

test channel_plan-track-span {a track spans its outer vias} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.33 5.0} {A m3 4.0 0.0 4.33 5.0}}]
    dict get $plan boxes A
} -match numbers -result {-0.025 9.835 4.355 10.165}

# Risers 0.33 um wide at a pitch of 0.63 um leave exactly 0.30 um
test channel_plan-clearance-met {lines 0.30 um apart pass} -body {
    set plan [tokmere::channel_plan 10.0 {A B} {{A m3 0.0 0.0 0.33 5.0} {B m3 0.63 0.0 0.96 5.0}}]
    llength [dict get $plan lines]
} -result 2

test channel_plan-clearance-broken {lines 0.295 um apart fail} -body {
    tokmere::channel_plan 10.0 {A B} {{A m3 0.0 0.0 0.33 5.0} {B m3 0.625 0.0 0.955 5.0}}
} -returnCodes error -match glob -result {*metal 3 of A * and B * lie closer than 0.30 um}

test channel_plan-clearance-either-order {the check does not depend on the order} -body {
    tokmere::channel_plan 10.0 {B A} {{B m3 0.625 0.0 0.955 5.0} {A m3 0.0 0.0 0.33 5.0}}
} -returnCodes error -match glob -result {*metal 3 of B * and A * lie closer than 0.30 um}

test channel_plan-stack-pad {a via stack's 0.49 um pad counts} -body {
    tokmere::channel_plan 10.0 {A B} {{A m1 0.0 1.0 0.2 1.2} {B m3 0.6 0.0 0.93 1.0}}
} -returnCodes error -match glob -result {*metal 3 of B * and A (-0.145 0.855* lie closer than 0.30 um}

test channel_plan-same-net {lines of one net may touch} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.33 5.0} {A m3 0.33 0.0 0.66 5.0}}]
    llength [dict get $plan vias]
} -result 2

# Lines of one net join only on metal 4, so apart they keep 0.30 um
test channel_plan-same-net-apart {lines of one net 0.21 um apart fail} -body {
    tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.33 5.0} {A m3 0.54 12.0 0.87 15.0}}
} -returnCodes error -match glob -result {*metal 3 of A * and A * lie closer than 0.30 um}

test channel_plan-unordered-net {a net missing from the order fails} -body {
    tokmere::channel_plan 10.0 {A} {{B m3 0.0 0.0 0.33 5.0}}
} -returnCodes error -result {tokmere::channel_plan: net B has no place in the track order}

test channel_plan-narrow-riser {a riser narrower than a via3 tile fails} -body {
    tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.3 5.0}}
} -returnCodes error -result {tokmere::channel_plan: riser of A at x 0.15 is narrower than 0.33 um}

test channel_plan-from-above {a riser over the channel continues from its bottom} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A m3 0.0 12.0 0.33 15.0}}]
    lindex [dict get $plan lines] 0 1
} -match numbers -result {0.0 9.81 0.33 12.0}

# The line must end 0.19 um past the track, so a riser top at 9.82 is too high
test channel_plan-riser-at-track {a riser up to 0.19 um under its track passes} -body {
    set plan [tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.33 9.81}}]
    lindex [dict get $plan lines] 0 1
} -match numbers -result {0.0 9.81 0.33 10.19}

test channel_plan-crossing-track {a riser that reaches its track fails} -body {
    tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0 0.33 9.82}}
} -returnCodes error -result {tokmere::channel_plan: connection of A from y 0.0 to 9.82 crosses its track at 10.0}

test channel_plan-wrong-layer {a metal-4 connection fails} -body {
    tokmere::channel_plan 10.0 {A} {{A m4 0.0 0.0 0.33 5.0}}
} -returnCodes error -result {tokmere::channel_plan: connection of A is on m4, not m1, m2 or m3}

test channel_plan-garbled {a connection without its box fails} -body {
    tokmere::channel_plan 10.0 {A} {{A m3 0.0 0.0}}
} -returnCodes error -result {tokmere::channel_plan: connection 'A m3 0.0 0.0' is not net, layer and box}

cleanupTests
