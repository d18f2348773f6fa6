* ===========================================================================
* tok_boot_output_body_vss.spice  Output switch with its body on the substrate
* ===========================================================================

* The planted fault of the stress row, drawn in the schematic
.subckt tok_boot_output IN OUT ON ONB VDD VSS
XMSW   IN G OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=8 m=8
XDRIVE IN G CB ON ONB VDD VSS tok_boot_drive
.ends

.subckt tok_boot_drive IN G CB ON ONB VDD VSS
XMP1   CT G   VDD CT  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XCBOOT CT CB  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=12 m=12
XMB2   CB ONB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=3 m=3
XMP4   G  X   CT  CT  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMP7   X  ON  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMN5   X  G   CB  CB  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMN6   X  ON  CB  CB  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMN8C  G  VDD Y   CB  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=3 m=3
XMN8   Y  ONB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=3 m=3
XMB3   CB G   IN  CB  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
