.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N
RLEAK VDD VSS 3.6meg

* PHASE SENSE
* Any phase input left high draws 1 uA per volt more from VDD.
BPHASES VDD VSS I = 1u*(V(PH,VSS) + V(PL,VSS) + V(NH,VSS) + V(NL,VSS) +
+ V(S1P,VSS) + V(S2P,VSS) + V(S3P,VSS) + V(S4P,VSS) +
+ V(S1N,VSS) + V(S2N,VSS) + V(S3N,VSS) + V(S4N,VSS))

* OUTPUTS
* The load blocks DC, so each output needs a path of its own, as the real
* channel's off switches give it.
ROUTP OUTP VSS 1g
ROUTN OUTN VSS 1g
.ends
