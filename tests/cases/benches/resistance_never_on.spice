.subckt flip_switch CAP OUT EN VDD VSS
* gate follows EN, nothing joins CAP to OUT
RDELAY EN GATE 1k
CDELAY GATE VSS 1p
.ends
