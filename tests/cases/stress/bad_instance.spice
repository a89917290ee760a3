.subckt port_count A VSS
XM A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCHILD A VSS leaf
.ends

.subckt typo A VSS
XM A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCHILD A A A VSS laef
.ends

.subckt wrong_kit A VSS
XM A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC A VSS nokit_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt leaf A Y VSS
XFOOT Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
