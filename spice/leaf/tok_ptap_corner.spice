* ===========================================================================
* tok_ptap_corner.spice  1.8 V p-tap guard-ring corner, a contact with no device
* ===========================================================================

.subckt tok_ptap_corner SUB
.ends
