* ===========================================================================
* caparray_truncated.spice  Array file cut off inside its subcircuit
* ===========================================================================

* A copy of caparray_group4_large.spice that ends before .ends, which
* a testbench must refuse
.subckt tok_caparray4 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 TOP4 BOT4 DUM
XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC3 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC4 TOP4 BOT4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=3
XD  DUM  DUM  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=20
