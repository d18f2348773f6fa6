* ===========================================================================
* tok_gm_nfet_10.spice  Summing transconductor with one nfet unit too many in series
* ===========================================================================

.subckt tok_gm OUT GN GP VDD VSS
XMP1 P1 GP VDD VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP2 P2 GP P1 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP3 P3 GP P2 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP4 P4 GP P3 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMP5 OUT GP P4 VDD sky130_fd_pr__pfet_01v8 L=1.00 W=2 nf=1 mult=1 m=1
XMN1 OUT GN N1 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN2 N1 GN N2 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN3 N2 GN N3 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN4 N3 GN N4 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN5 N4 GN N5 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN6 N5 GN N6 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN7 N6 GN N7 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN8 N7 GN N8 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN9 N8 GN N9 VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
XMN10 N9 GN VSS VSS sky130_fd_pr__nfet_01v8 L=1.00 W=1 nf=1 mult=1 m=1
.ends
