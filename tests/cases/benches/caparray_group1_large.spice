* ===========================================================================
* caparray_group1_large.spice  Array whose first group has three units
* ===========================================================================

* Groups of 3, 2, 2 and 2 units have a mean of 2.25 units, so groups 2 to 4
* are 11.11 % low and group 1 is 33.33 % high by hand
.subckt tok_caparray4 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 TOP4 BOT4 DUM
XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=3
XC2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC3 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC4 TOP4 BOT4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XD  DUM  DUM  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=20
.ends
