* ===========================================================================
* edge.spice  One nfet in a subcircuit, gated by an inner net
* ===========================================================================

.subckt cell d
XM1 d mid 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
Xcell d cell
