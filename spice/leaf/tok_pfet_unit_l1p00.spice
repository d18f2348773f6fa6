* ===========================================================================
* tok_pfet_unit_l1p00.spice  Unit finger of pfet_01v8, L 1.00 um
* ===========================================================================

.subckt tok_pfet_unit_l1p00 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=1
.ends
