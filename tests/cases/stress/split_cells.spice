.subckt branch A Y VDD VSS
XUP MID A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XDEEP MID Y VDD VSS
+ leaf scale=1
RLOAD MID Y 10k
.ends

.subckt leaf A Y VDD VSS
XFOOT Y A TAIL 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XTAIL TAIL VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.8
.ends
