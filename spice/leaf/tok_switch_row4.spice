* ===========================================================================
* tok_switch_row4.spice  Four switch units on shared enable lines
* ===========================================================================

.subckt tok_switch_row4 A1 B1 A2 B2 A3 B3 A4 B4 EN ENB VDD VSS
XMN1 A1 EN  B1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP1 A1 ENB B1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMN2 A2 EN  B2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP2 A2 ENB B2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMN3 A3 EN  B3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP3 A3 ENB B3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMN4 A4 EN  B4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP4 A4 ENB B4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
