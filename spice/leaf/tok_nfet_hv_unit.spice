* ===========================================================================
* tok_nfet_hv_unit.spice  Unit finger of nfet_g5v0d10v5, L 0.50 um
* ===========================================================================

.subckt tok_nfet_hv_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends
