.subckt self_loop A VSS
XM A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XAGAIN A VSS self_loop
.ends

.subckt loop_a A VSS
XM A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB A VSS loop_b
.ends

.subckt loop_b A VSS
XA A VSS loop_a
.ends
