* ===========================================================================
* pair_past_limit.spice  Pairs whose offset is just past the row
* ===========================================================================

* Side A holds 81 units against 80 on side B, which gives an offset of about
* ln(81/80) / (gm/ID), 0.52 mV at a gm/ID near 23.7 /V
.subckt tok_pair_n_abba DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=81
XB DB GB S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=80
.ends

.subckt tok_pair_n_2d DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=81
XB DB GB S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=80
.ends
