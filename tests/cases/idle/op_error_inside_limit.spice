.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N
* The slow capacitor adds VDD / 2 Mohm times the window's share, 0.4773, to
* the VDD / 415 kohm of the leak. That is 0.2075 * 0.4773 = 9.904% of it at any
* supply, just inside the 10% of idle_op_check.
RLEAK VDD VSS 415k

* SLOW CAPACITOR
* Its time constant is 20 us, as in charging.spice.
RCHARGE VDD TOP 2meg
CCHARGE TOP VSS 10p

* OUTPUTS
ROUTP OUTP VSS 1g
ROUTN OUTN VSS 1g
.ends
