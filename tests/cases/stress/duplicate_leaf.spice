.subckt leaf A Y VDD VSS
XFOOT Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
