# ===========================================================================
# tok_ntap_hv_edge.tcl  Thick-oxide n-tap guard-ring edge
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ntap_hv_edge {} {
    return [tokmere::tap_segment ntap_hv edge]
}
