.subckt nonoverlap_cell IN OUT VDD VSS
* IN through a matched 1.5 ns line, then the AND of the late copy and IN
EBUFFER BUFFER VSS IN VSS 2
RSOURCE BUFFER LINE 1k
TLATE LINE VSS LATE VSS Z0=1k TD=1.5n
RLATE LATE VSS 1k
BAND OUT VSS V = V(VDD)*0.5*(1+tanh(40*(V(LATE)/V(VDD)-0.5)))*0.5*(1+tanh(40*(V(IN)/V(VDD)-0.5)))
.ends

.subckt flip_switch CAP OUT EN VDD VSS
* gate follows EN through 200 ohm into 1 pF, 0.1 pF of it the overlap below
EDRIVE DRIVE VSS EN VSS 1
RGATE DRIVE GATE 200
CGATE GATE VSS 0.9p
CEN EN VSS 50f
CSOURCE GATE CAP 50f
CDRAIN GATE OUT 50f

* 10 ohm when the gate is at VDD, and only with CAP under 0.4 VDD, so that in
* each pair one switch never conducts
BSWITCH CAP OUT I = V(CAP,OUT)*V(GATE)/V(VDD)/10*(V(CAP)/V(VDD) < 0.4 ? 1 : 0)
.ends
