* unrated.spice  A kit transistor that the script has no rating for
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
