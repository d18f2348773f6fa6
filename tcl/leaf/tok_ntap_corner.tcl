# ===========================================================================
# tok_ntap_corner.tcl  1.8 V n-tap guard-ring corner
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ntap_corner {} {
    return [tokmere::tap_segment ntap corner]
}
