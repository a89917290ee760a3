.subckt gated_nfet D GIN S B
R1 GIN G 1k
XM D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends
