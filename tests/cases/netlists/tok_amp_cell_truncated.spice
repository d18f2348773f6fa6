* ===========================================================================
* tok_amp_cell_truncated.spice  Memory-cell amplifier cut inside a device line
* ===========================================================================

.subckt tok_amp_cell VG OUT VBN VBNC VBPC REFRESH REFRESHB VDD VSS
XMPIN  PD  GP       VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=10 m=10
XMPCAS OUT VBPC     PD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=10 m=10
XMNCAS OUT VBNC     ND  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=12 m=12
XMNIN  ND  GN       VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2
