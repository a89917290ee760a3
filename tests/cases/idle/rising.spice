.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N
* 72 H over 3.6 Mohm is 20 us, so the current still rises through the
* deck's window towards the 0.5 uA of the operating point.
RLEAK VDD MIDDLE 3.6meg
LLEAK MIDDLE VSS 72

* OUTPUTS
ROUTP OUTP VSS 1g
ROUTN OUTN VSS 1g
.ends
