.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N
* leak_path is defined nowhere.
XLEAK VDD VSS leak_path

* OUTPUTS
ROUTP OUTP VSS 1g
ROUTN OUTN VSS 1g
.ends
