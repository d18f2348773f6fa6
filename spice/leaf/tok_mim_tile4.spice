* ===========================================================================
* tok_mim_tile4.spice  Four unit capacitors on their pitch, 2 x 2
* ===========================================================================

.subckt tok_mim_tile4 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 TOP4 BOT4
XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC3 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC4 TOP4 BOT4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
