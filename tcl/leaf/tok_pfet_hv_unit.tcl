# ===========================================================================
# tok_pfet_hv_unit.tcl  Unit finger of pfet_g5v0d10v5 in n-well
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_pfet_hv_unit {{length 0.50}} {
    return [tokmere::mos_unit pfet_hv tok_pfet_hv_unit $length]
}
