* ===========================================================================
* triangle.spice  One nfet whose gate takes the triangle
* ===========================================================================

XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
