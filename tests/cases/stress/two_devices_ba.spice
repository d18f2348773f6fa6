* ===========================================================================
* two_devices_ba.spice  Two nfets, XB first
* ===========================================================================

XB b_d b_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XA a_d a_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
