.subckt divider TOP MID BOTTOM
XRESISTOR TOP MID BOTTOM sky130_fd_pr__res_xhigh_po w=0.35 l=5
XPULL MID TOP BOTTOM BOTTOM sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends divider
