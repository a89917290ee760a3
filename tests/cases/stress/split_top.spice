.subckt top IN OUT VDD VSS
XDIRECT OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XA IN OUT VDD VSS leaf
XB IN OUT VDD VSS branch params: strength=2
XCAP OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
.ends
