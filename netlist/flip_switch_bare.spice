.subckt flip_switch_bare D G S B
XSWITCH D G S B sky130_fd_pr__nfet_01v8 w=${switch_width_um} l=${length_um} nf=${switch_fingers}
.ends
