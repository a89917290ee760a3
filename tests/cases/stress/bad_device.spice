.subckt three_terminals D G S B
XM D G S sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt open_quote D G S B
XM D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='W * 0.29
.ends
