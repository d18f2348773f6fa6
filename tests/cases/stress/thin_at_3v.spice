* ===========================================================================
* thin_at_3v.spice  A 1.8 V nfet at 3 V
* ===========================================================================

XM1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
