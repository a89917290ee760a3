.subckt flip_switch CAP OUT EN VDD VSS
* 1.05 nS from CAP to OUT, 0.4 nS back
BLEAK CAP OUT I=1.05n*max(V(CAP,OUT),0)+0.4n*min(V(CAP,OUT),0)
.ends
