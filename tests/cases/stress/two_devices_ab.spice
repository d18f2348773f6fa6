* ===========================================================================
* two_devices_ab.spice  Two nfets, XA first
* ===========================================================================

XA a_d a_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XB b_d b_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
