* ===========================================================================
* tok_nfet_row4.spice  Four nfet units in parallel on one gate line
* ===========================================================================

.subckt tok_nfet_row4 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
