* ===========================================================================
* tok_ntap_corner.spice  1.8 V n-tap guard-ring corner, a contact with no device
* ===========================================================================

.subckt tok_ntap_corner WELL
.ends
