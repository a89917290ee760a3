.subckt two_nfets D IN VSS
XA D GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB D GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 IN GA 1k
R2 IN GB 1k
.ends
