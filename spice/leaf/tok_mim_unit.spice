* ===========================================================================
* tok_mim_unit.spice  Unit capacitor of cap_mim_m3_1, 5 um square
* ===========================================================================

.subckt tok_mim_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
