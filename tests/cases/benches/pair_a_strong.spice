* ===========================================================================
* pair_a_strong.spice  Pairs whose A side is 2 % wider
* ===========================================================================

* Side A holds 51 units against 50 on side B, so A carries 2 % more current
* at equal gate voltage and the offset is negative. The 2-D pair is drawn at
* L 0.15 um as well, so both offsets equal one hand value.
.subckt tok_pair_n_abba DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=51
XB DB GB S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=50
.ends

.subckt tok_pair_n_2d DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=51
XB DB GB S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=50
.ends
