# ===========================================================================
# tok_nfet_unit.tcl  Unit finger of nfet_01v8
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_nfet_unit {{length 0.15}} {
    return [tokmere::mos_unit nfet tok_nfet_unit $length]
}
