.subckt flip_switch CAP OUT EN VDD VSS
* gate delay (1.2 - 0.4 level) ns into 1 pF, 0.1 pF of it the overlap below
BDELAY EN GATE I=V(EN,GATE)/(1k*(1.2-0.4*V(CAP)/V(VDD)))
CDELAY GATE VSS 0.9p

* overlap capacitance, whose current as the gate rises is more than a tenth
* of the on current at 10 mV across at the four upper levels
CSOURCE GATE CAP 50f
CDRAIN GATE OUT 50f

* resistance (10 + 10 level) ohm
BSWITCH CAP OUT I=V(CAP,OUT)*V(GATE)/V(VDD)/(10+10*V(CAP)/V(VDD))

* 20 uA from CAP to VSS while EN is high, the charge a use takes
BDRAW CAP VSS I=20u*V(EN)/V(VDD)
.ends
