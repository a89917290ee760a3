.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N
RLEAK VDD VSS 3.6meg

* SLOW CAPACITOR
* Its time constant is 20 us, so it still charges through the deck's window.
RCHARGE VDD TOP 2meg
CCHARGE TOP VSS 10p

* OUTPUTS
ROUTP OUTP VSS 1g
ROUTN OUTN VSS 1g
.ends
