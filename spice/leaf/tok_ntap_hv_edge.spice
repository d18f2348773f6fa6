* ===========================================================================
* tok_ntap_hv_edge.spice  Thick-oxide n-tap guard-ring edge, a contact with no device
* ===========================================================================

.subckt tok_ntap_hv_edge WELL
.ends
