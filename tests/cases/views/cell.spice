.subckt cell A B
XN A B B B sky130_fd_pr__nfet_01v8 w=${width_um} l=${length_um} nf=${fingers}
.ends
