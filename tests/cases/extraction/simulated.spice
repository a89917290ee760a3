* simulated, written as Magic extracts a cell
.subckt simulated D G S B TOP
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 TOP B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X5 TOP B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 D S 1.2f
.ends
