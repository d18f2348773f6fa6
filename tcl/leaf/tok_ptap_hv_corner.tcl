# ===========================================================================
# tok_ptap_hv_corner.tcl  Thick-oxide p-tap guard-ring corner
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ptap_hv_corner {} {
    return [tokmere::tap_segment ptap_hv corner]
}
