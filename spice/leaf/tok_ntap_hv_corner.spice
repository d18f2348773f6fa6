* ===========================================================================
* tok_ntap_hv_corner.spice  Thick-oxide n-tap guard-ring corner, a contact with no device
* ===========================================================================

.subckt tok_ntap_hv_corner WELL
.ends
