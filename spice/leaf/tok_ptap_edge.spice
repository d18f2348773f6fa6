* ===========================================================================
* tok_ptap_edge.spice  1.8 V p-tap guard-ring edge, a contact with no device
* ===========================================================================

.subckt tok_ptap_edge SUB
.ends
