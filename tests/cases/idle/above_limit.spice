.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N
RLEAK VDD VSS 1.782meg

* OUTPUTS
ROUTP OUTP VSS 1g
ROUTN OUTN VSS 1g
.ends
