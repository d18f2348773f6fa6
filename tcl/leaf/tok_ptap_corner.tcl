# ===========================================================================
# tok_ptap_corner.tcl  1.8 V p-tap guard-ring corner
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ptap_corner {} {
    return [tokmere::tap_segment ptap corner]
}
