* fingers, written as Magic extracts a cell
.subckt fingers D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X3 D other S B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 D G S D sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 S B S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 D G S B sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 D B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X9 D B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X10 B D sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X11 G other sky130_fd_pr__res_xhigh_po_0p35 l=2.8
C0 D S 1.2f
C1 G B 0.4f
.ends
