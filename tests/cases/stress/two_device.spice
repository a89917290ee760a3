.subckt pair IN OUT VDD VSS
XN OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XP OUT GP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
R1 IN GN 1k
R2 IN GP 1k
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
.ends
