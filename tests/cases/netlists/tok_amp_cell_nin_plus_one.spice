* ===========================================================================
* tok_amp_cell_nin_plus_one.spice  Memory-cell amplifier with one nfet input unit too many
* ===========================================================================

.subckt tok_amp_cell VG OUT VBN VBNC VBPC REFRESH REFRESHB VDD VSS
XMPIN  PD  GP       VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=10 m=10
XMPCAS OUT VBPC     PD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=10 m=10
XMNCAS OUT VBNC     ND  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=12 m=12
XMNIN  ND  GN       VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=13 m=13
XCLN   VG  GN       sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=6 m=6
XCLP   VG  GP       sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=6 m=6
XMRNN  GN  REFRESH  VBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMRNP  GN  REFRESHB VBN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMRPN  GP  REFRESH  OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMRPP  GP  REFRESHB OUT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
