# ===========================================================================
# tok_nfet_hv_unit.tcl  Unit finger of nfet_g5v0d10v5
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_nfet_hv_unit {{length 0.50}} {
    return [tokmere::mos_unit nfet_hv tok_nfet_hv_unit $length]
}
