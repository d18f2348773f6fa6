* ===========================================================================
* tok_ntap_edge.spice  1.8 V n-tap guard-ring edge, a contact with no device
* ===========================================================================

.subckt tok_ntap_edge WELL
.ends
