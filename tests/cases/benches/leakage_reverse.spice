.subckt flip_switch CAP OUT EN VDD VSS
* 0.4 nS from CAP to OUT, 1.05 nS back
BLEAK CAP OUT I=0.4n*max(V(CAP,OUT),0)+1.05n*min(V(CAP,OUT),0)
.ends
