.subckt nonoverlap_cell IN OUT VDD VSS
* 3 nA with IN high and 10.5 nA with IN low
BLEAK VDD VSS I = 10.5n - 7.5n*V(IN)/V(VDD)
ROUT OUT VSS 1meg
RIN IN VSS 1g
.ends
