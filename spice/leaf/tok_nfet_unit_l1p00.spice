* ===========================================================================
* tok_nfet_unit_l1p00.spice  Unit finger of nfet_01v8, L 1.00 um
* ===========================================================================

.subckt tok_nfet_unit_l1p00 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
