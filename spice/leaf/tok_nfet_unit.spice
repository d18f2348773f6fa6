* ===========================================================================
* tok_nfet_unit.spice  Unit finger of nfet_01v8, L 0.15 um
* ===========================================================================

.subckt tok_nfet_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
