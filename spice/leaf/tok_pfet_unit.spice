* ===========================================================================
* tok_pfet_unit.spice  Unit finger of pfet_01v8, L 0.15 um
* ===========================================================================

.subckt tok_pfet_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
