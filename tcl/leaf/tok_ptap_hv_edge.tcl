# ===========================================================================
# tok_ptap_hv_edge.tcl  Thick-oxide p-tap guard-ring edge
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ptap_hv_edge {} {
    return [tokmere::tap_segment ptap_hv edge]
}
