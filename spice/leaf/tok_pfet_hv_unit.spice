* ===========================================================================
* tok_pfet_hv_unit.spice  Unit finger of pfet_g5v0d10v5, L 0.50 um
* ===========================================================================

.subckt tok_pfet_hv_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends
