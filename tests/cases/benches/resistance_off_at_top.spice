.subckt flip_switch CAP OUT EN VDD VSS
* gate delay 1 ns
RDELAY EN GATE 1k
CDELAY GATE VSS 1p

* 15 ohm, open above 0.8 VDD on CAP
BSWITCH CAP OUT I=V(CAP,OUT)*V(GATE)/V(VDD)/15*(V(CAP)/V(VDD) < 0.8 ? 1 : 0)
.ends
