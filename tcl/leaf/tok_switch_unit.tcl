# ===========================================================================
# tok_switch_unit.tcl  Transmission gate of nfet_01v8 and pfet_01v8
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_switch_unit {{length 0.15}} {
    return [tokmere::switch_unit $length]
}
