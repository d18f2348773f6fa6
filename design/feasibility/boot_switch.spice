* ===========================================================================
* boot_switch.spice  Bootstrapped nfet switch of mid-rail nodes
* ===========================================================================

* IN is the driven side and OUT the held side. The switch device and the
* devices on CB sit in an isolated p-well, body CB.
.subckt tok_boot_switch IN OUT ON ONB VDD VSS switch_m=4 cap_m=4 aux_m=1 discharge_m=1

* Switch
XMSW  IN   G    OUT  CB   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={switch_m}
XMB3  CB   G    IN   CB   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={aux_m}

* Boot capacitor and its charging path
XCB   CT   CB   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={cap_m}
XMB2  CB   ONB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={discharge_m}
XMP1  CT   G    VDD  CT   sky130_fd_pr__pfet_01v8 W=2 L=0.15 m={aux_m}

* Gate drive
XMP4  G    X    CT   CT   sky130_fd_pr__pfet_01v8 W=2 L=0.15 m={aux_m}
XMN5  X    G    CB   CB   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={aux_m}
XMN6  X    ON   CB   CB   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={aux_m}
XMP7  X    ON   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 m={aux_m}

* Gate discharge, cascoded so that no pair of MN8 sees the boosted gate
XMN8C G    VDD  Y    Y    sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={discharge_m}
XMN8  Y    ONB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={discharge_m}
.ends
