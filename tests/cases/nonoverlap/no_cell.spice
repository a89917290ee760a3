.subckt flip_switch CAP OUT EN VDD VSS
CEN EN VSS 50f
.ends
