* ===========================================================================
* unrated.spice  A kit transistor without a rating in the script
* ===========================================================================

XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
