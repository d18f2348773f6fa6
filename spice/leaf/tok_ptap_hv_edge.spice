* ===========================================================================
* tok_ptap_hv_edge.spice  Thick-oxide p-tap guard-ring edge, a contact with no device
* ===========================================================================

.subckt tok_ptap_hv_edge SUB
.ends
