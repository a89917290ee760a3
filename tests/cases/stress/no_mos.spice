.subckt caps_only TOP BOTTOM
XC TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 TOP BOTTOM 1meg
.ends
