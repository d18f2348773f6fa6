* ===========================================================================
* tok_nfet_hv_row4.spice  Four thick-oxide nfet units in parallel
* ===========================================================================

.subckt tok_nfet_hv_row4 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XM4 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends
