* ===========================================================================
* caparray_group4_large.spice  Array whose fourth group has three units
* ===========================================================================

* Groups of 2, 2, 2 and 3 units have a mean of 2.25 units, so groups 1 to 3
* are 11.11 % low and group 4 is 33.33 % high by hand
.subckt tok_caparray4 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 TOP4 BOT4 DUM
XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC3 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC4 TOP4 BOT4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=3
XD  DUM  DUM  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=20
.ends
