* ===========================================================================
* tok_ptap_hv_corner.spice  Thick-oxide p-tap guard-ring corner, a contact with no device
* ===========================================================================

.subckt tok_ptap_hv_corner SUB
.ends
