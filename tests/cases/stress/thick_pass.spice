* ===========================================================================
* thick_pass.spice  One thick-oxide nfet at 3 V
* ===========================================================================

XT1 d1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
