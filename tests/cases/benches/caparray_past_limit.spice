* ===========================================================================
* caparray_past_limit.spice  Array whose first group is just past the row
* ===========================================================================

* Groups of 403, 400, 400 and 400 units have a mean of 400.75 units, so
* group 1 is 0.561 % high, past the 0.5 % row, and the others 0.187 % low
.subckt tok_caparray4 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 TOP4 BOT4 DUM
XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=403
XC2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=400
XC3 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=400
XC4 TOP4 BOT4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=400
XD  DUM  DUM  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=20
.ends
