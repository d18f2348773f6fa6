# ===========================================================================
# tok_ntap_edge.tcl  1.8 V n-tap guard-ring edge
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ntap_edge {} {
    return [tokmere::tap_segment ntap edge]
}
