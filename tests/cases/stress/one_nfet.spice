.subckt one_nfet D G S B
XN D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
