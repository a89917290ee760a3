* layout_probe
.subckt layout_probe IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
