# ===========================================================================
# tok_pfet_unit.tcl  Unit finger of pfet_01v8 in n-well
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_pfet_unit {{length 0.15}} {
    return [tokmere::mos_unit pfet tok_pfet_unit $length]
}
