.subckt stage IN OUT VDD VSS
XUP OUT IN VDD VDD toy_pfet
XDOWN OUT IN TAIL VSS toy_nfet
RTAIL TAIL VSS 2k
.ends

.subckt chain IN OUT VDD VSS
XFIRST IN MID VDD VSS stage
XSECOND MID OUT VDD VSS stage
.ends
