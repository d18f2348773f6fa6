* ===========================================================================
* tok_gm.spice  Summing transconductor at the committed stacks
* ===========================================================================

.subckt tok_gm OUT GN GP VDD VSS
XMP1 P1 GP VDD VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP2 P2 GP P1 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP3 P3 GP P2 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP4 P4 GP P3 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP5 P5 GP P4 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP6 P6 GP P5 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP7 P7 GP P6 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP8 P8 GP P7 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP9 OUT GP P8 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMN1 OUT GN N1 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN2 N1 GN N2 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN3 N2 GN N3 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN4 N3 GN N4 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN5 N4 GN N5 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN6 N5 GN N6 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN7 N6 GN N7 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN8 N7 GN N8 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN9 N8 GN N9 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN10 N9 GN N10 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN11 N10 GN N11 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN12 N11 GN N12 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN13 N12 GN N13 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN14 N13 GN VSS VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
.ends
