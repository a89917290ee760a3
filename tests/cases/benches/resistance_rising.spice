.subckt flip_switch CAP OUT EN VDD VSS
* gate delay (1.2 - 0.4 level) ns
BDELAY EN GATE I=V(EN,GATE)/(1k*(1.2-0.4*V(CAP)/V(VDD)))
CDELAY GATE VSS 1p

* resistance (10 + 10 level) ohm
BSWITCH CAP OUT I=V(CAP,OUT)*V(GATE)/V(VDD)/(10+10*V(CAP)/V(VDD))

* 20 uA from CAP to VSS while EN is high, the charge a use takes
BDRAW CAP VSS I=20u*V(EN)/V(VDD)
.ends
