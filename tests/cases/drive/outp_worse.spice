.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N

* H-BRIDGE
XPH VDD OUTP PH VDD VSS phase_switch
XPL OUTP VSS PL VDD VSS phase_switch
XNH VDD OUTN NH VDD VSS phase_switch
XNL OUTN VSS NL VDD VSS phase_switch

* FLIPPING CAPACITORS
C1 TOP_1 VSS 40p
C2 TOP_2 VSS 40p
C3 TOP_3 VSS 40p
C4 TOP_4 VSS 40p

* FLIP SWITCHES
* S1P alone has 400 ohm, so OUTP's last step and its first return are left short.
XS1P TOP_1 OUTP S1P VDD VSS phase_switch resistance=400
XS2P TOP_2 OUTP S2P VDD VSS phase_switch
XS3P TOP_3 OUTP S3P VDD VSS phase_switch
XS4P TOP_4 OUTP S4P VDD VSS phase_switch
XS1N TOP_1 OUTN S1N VDD VSS phase_switch
XS2N TOP_2 OUTN S2N VDD VSS phase_switch
XS3N TOP_3 OUTN S3N VDD VSS phase_switch
XS4N TOP_4 OUTN S4N VDD VSS phase_switch
.ends

* Each switch closes 2 ns after its phase rises and opens as it falls, as
* behind the non-overlap cells, so that the deck's 1 ns overlap never
* shorts two levels.
.subckt phase_switch A B PHASE VDD VSS resistance=10
RDELAY PHASE LATE 1k
CDELAY LATE VSS 2.18p
BGATE GATE VSS V = min(V(PHASE,VSS), V(LATE,VSS))/V(VDD,VSS)
SSWITCH A B GATE VSS phase_switch_model
.model phase_switch_model sw vt=0.5 vh=0.1 ron={resistance} roff=1e9
.ends
