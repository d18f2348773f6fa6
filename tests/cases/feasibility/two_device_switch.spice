* ===========================================================================
* two_device_switch.spice  Switch of two transistors for the stress tests
* ===========================================================================

.subckt tok_boot_switch IN OUT ON ONB VDD VSS
XMA   IN   G    OUT  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMB   G    ON   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15
XCB   G    VSS  sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
