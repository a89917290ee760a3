.subckt flip_switch CAP OUT EN VDD VSS
* gate delay (0.7 + 0.5 level) ns
BDELAY EN GATE I=V(EN,GATE)/(1k*(0.7+0.5*V(CAP)/V(VDD)))
CDELAY GATE VSS 1p

* resistance (32.1 - 12 level) ohm
BSWITCH CAP OUT I=V(CAP,OUT)*V(GATE)/V(VDD)/(32.1-12*V(CAP)/V(VDD))
.ends
