* ===========================================================================
* missing_net.spice  A device on a net absent from every raw case
* ===========================================================================

XM1 d nowhere 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
