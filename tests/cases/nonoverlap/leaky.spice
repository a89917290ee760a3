.subckt nonoverlap_cell IN OUT VDD VSS
* 30 kohm into 100 fF, with 3 fF on IN beside them
RSLOW IN SLOW 30k
CSLOW SLOW VSS 100f
CINPUT IN VSS 3f

* AND of the slow node and IN, each taken at half VDD, and 10.5% of IN
* leaking past it
BAND SHARP VSS V = V(VDD)*0.5*(1+tanh(40*(V(SLOW)/V(VDD)-0.5)))*0.5*(1+tanh(40*(V(IN)/V(VDD)-0.5))) + 0.105*V(IN)

* output through 1 kohm into 100 fF, with the 50 fF load outside
ROUT SHARP OUT 1k
COUT OUT VSS 100f
.ends

.subckt flip_switch CAP OUT EN VDD VSS
CEN EN VSS 50f
.ends
