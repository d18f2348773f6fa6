* ===========================================================================
* garbled.spice  A subcircuit cut off before its .ends
* ===========================================================================

.subckt cell d g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
