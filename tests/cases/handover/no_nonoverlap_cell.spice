.subckt flip_switch CAP OUT EN VDD VSS
* gate follows EN through 200 ohm into 1 pF, behind a buffer
EDRIVE DRIVE VSS EN VSS 1
RGATE DRIVE GATE 200
CGATE GATE VSS 1p
CEN EN VSS 50f

* 10 ohm when the gate is at VDD
BSWITCH CAP OUT I = V(CAP,OUT)*V(GATE)/V(VDD)/10
.ends
