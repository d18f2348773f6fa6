* ===========================================================================
* mirror_plus_1p0.spice  Mirrors with outputs 1.0 % strong
* ===========================================================================

* The output holds 404 units against 4 x 100 input units, so both ratio
* errors are +1.0 % by hand
.subckt tok_mirror_n1x4 IN OUT VSS
XM1 IN  IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=100
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=404
.ends

.subckt tok_mirror_p1x4 IN OUT VDD
XM1 IN  IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=100
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=404
.ends
