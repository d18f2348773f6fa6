# ===========================================================================
# tok_ptap_edge.tcl  1.8 V p-tap guard-ring edge
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_ptap_edge {} {
    return [tokmere::tap_segment ptap edge]
}
