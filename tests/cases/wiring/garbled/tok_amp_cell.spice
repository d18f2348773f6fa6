* tok_amp_cell, a small hand-written case of an extracted netlist
.subckt tok_amp_cell VG OUT VBN VBNC VBPC REFRESH REFRESHB VDD VSS
X0 nd gn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 nd gn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 pd gp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 VG gn sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 VG gn sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 VG gp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 VG gp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 OUT VBNC nd VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 VG VSS 1.0e-14
Cw1 VG gn 2.0e-15
Cw2 VG gp 3.0e-15
Cw3 OUT VSS 4.0e-15
Cw4 OUT VDD 5.0f
Cw5 OUT gn 1.0e-16
Cw6 OUT gp 2.0e-16
Cw7 gn VSS 6.0e-15
Cw8 gn gp 7.0e-15
Cw9 gp VDD 8.0e-15
Cw10 VBN gn
+ 9.0e-16
.ends tok_amp_cell
