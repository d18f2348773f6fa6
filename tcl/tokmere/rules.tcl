# ===========================================================================
# rules.tcl  SKY130 drawing rules used by the leaf cells
# ===========================================================================

namespace eval tokmere {
    variable rules [dict create]
}

# ---------------------------------------------------------------------------
# Rule table
# ---------------------------------------------------------------------------

# Values in um, from the SKY130 design rules named in the third column
foreach {name value source} {
    diff.width                  0.15   difftap.1
    diff.space                  0.27   difftap.3
    mvdiff.width                0.29   difftap.14
    mvdiff.space                0.30   difftap.15a
    mvndiff.mvptap.space        0.37   difftap.15b
    ndiff.nwell.space           0.34   difftap.9
    ptap.nwell.space            0.13   difftap.11
    nwell.ntap.enclose          0.18   difftap.10
    nwell.pdiff.enclose         0.18   difftap.8
    nwell.mvntap.enclose        0.33   difftap.19
    nwell.mvpdiff.enclose       0.33   difftap.17
    nwell.width                 0.84   nwell.1
    nwell.space                 1.27   nwell.2a
    mvnwell.space               2.00   nwell.8
    nwell.dnwell.enclose        0.40   nwell.5a
    nwell.dnwell.overlap        1.03   nwell.6
    dnwell.width                3.00   dnwell.2
    dnwell.space                6.30   dnwell.3
    nwell.dnwell.space          4.50   nwell.7
    mvwelldiff.ptap.space       0.76   difftap.20
    mvdiff.lvnwell.space        0.825  hvi.5
    hvi.space                   0.70   hvi.5
    mvtap.width                 0.47   cntm.1
    poly.width                  0.15   poly.1a
    mvpoly.length               0.50   poly.13
    poly.space                  0.21   poly.2
    poly.diff.space             0.075  poly.4
    poly.endcap                 0.13   poly.8
    sd.extension                0.25   poly.7
    licon.size                  0.17   licon.1
    licon.space                 0.17   licon.2
    licon.diff.enclose          0.04   licon.5a
    licon.diff.enclose.end      0.06   licon.5c
    licon.tap.enclose.end       0.12   licon.7
    licon.poly.enclose          0.05   licon.8
    licon.poly.enclose.end      0.08   licon.8a
    licon.gate.space            0.055  licon.11
    pcon.diff.space             0.19   licon.14
    pcon.pdiff.space            0.235  licon.9
    li.width                    0.17   li.1
    li.space                    0.17   li.3
    li.licon.enclose.end        0.08   li.5
    li.area                     0.0561 li.6
    mcon.size                   0.17   ct.1
    mcon.space                  0.19   ct.2
    m1.mcon.enclose             0.03   ct.4
    m1.mcon.enclose.end         0.06   met1.5
    m1.width                    0.14   met1.1
    m1.space                    0.14   met1.2
    m1.area                     0.083  met1.6
    via1.size                   0.15   via.1a
    via1.space                  0.17   via.2
    m1.via1.enclose             0.055  via.4a
    m1.via1.enclose.end         0.085  via.5a
    m2.via1.enclose             0.055  met2.4
    m2.via1.enclose.end         0.085  met2.5
    via2.size                   0.20   via2.1a
    m2.via2.enclose             0.04   via2.4
    m2.via2.enclose.end         0.085  via2.4a
    m3.via2.enclose             0.065  met3.4
    via3.size                   0.20   via3.1
    m3.via3.enclose             0.06   via3.4
    m3.via3.enclose.end         0.09   via3.5
    m4.via3.enclose             0.065  met4.3
    m2.width                    0.14   met2.1
    m2.space                    0.14   met2.2
    m2.area                     0.0676 met2.6
    m3.width                    0.30   met3.1
    m3.space                    0.30   met3.2
    m3.area                     0.24   met3.6
    m4.width                    0.30   met4.1
    m4.space                    0.30   met4.2
    m4.area                     0.24   met4.4a
    capm.width                  1.00   capm.1
    capm.space                  0.84   capm.2a
    m3.capm.enclose             0.14   capm.3
    capm.mimcc.enclose          0.08   capm.4
    mimcc.size                  0.32   via3.1
    m3.capm.space               1.34   capm.11
} {
    dict set tokmere::rules $name $value
}
unset name value source

# ---------------------------------------------------------------------------
# Look-ups
# ---------------------------------------------------------------------------

# Value of one rule in um.
proc tokmere::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "tokmere::rule: no rule named '$name'"
    }
    return [dict get $rules $name]
}

# Largest of several rules, for a spacing that must satisfy all of them.
proc tokmere::rule_max {args} {
    if {[llength $args] == 0} {
        error "tokmere::rule_max: no rule named"
    }
    set largest {}
    foreach name $args {
        set value [tokmere::rule $name]
        if {$largest eq {} || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# Sum of several rules, snapped up to the grid.
proc tokmere::rule_sum {args} {
    if {[llength $args] == 0} {
        error "tokmere::rule_sum: no rule named"
    }
    set total 0.0
    foreach name $args {
        set total [expr {$total + [tokmere::rule $name]}]
    }
    return [tokmere::snap $total up]
}
