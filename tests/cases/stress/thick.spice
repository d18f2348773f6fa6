* ===========================================================================
* thick.spice  Thick-oxide nfets at 3 V and past each rating
* ===========================================================================

XT1 d1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XT2 d2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XT3 d3 g3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
