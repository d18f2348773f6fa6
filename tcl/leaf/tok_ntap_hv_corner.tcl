# ===========================================================================
# tok_ntap_hv_corner.tcl  Thick-oxide n-tap guard-ring corner
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ntap_hv_corner {} {
    return [tokmere::tap_segment ntap_hv corner]
}
