* H-BRIDGE PHASES
* In recycling mode PL and NL start high in the short state, so they are
* written as low pulses there and as high pulses in class-D mode.
.subckt channel_phases ph pl nh nl s1p s2p s3p s4p s1n s2n s3n s4n
VPH ph 0 pulse(0 {vdd} {delay+recycling*(start-overlap)} {edge} {edge} {recycling*(plateau+overlap) + classd*(period/2-dead_time) - edge} {period} {pulses})
VNH nh 0 pulse(0 {vdd} {delay+recycling*(start+period/2-overlap) + classd*period/2} {edge} {edge} {recycling*(plateau+overlap) + classd*(period/2-dead_time) - edge} {period} {pulses})
VPL pl 0 pulse({recycling*vdd} {classd*vdd} {delay+recycling*(start-4*step) + classd*period/2} {edge} {edge} {recycling*(period/2-step-overlap) + classd*(period/2-dead_time) - edge} {period} {pulses})
VNL nl 0 pulse({recycling*vdd} {classd*vdd} {delay+recycling*(start+plateau+5*step)} {edge} {edge} {recycling*(period/2-step-overlap) + classd*(period/2-dead_time) - edge} {period} {pulses})

* FLIP PHASES
* Each is high twice a period, once in its discharge step and once in its
* charge step, so each is two pulse trains in series.
VS1P_DISCHARGE s1p s1p_charge pulse(0 {high} {delay+start+plateau-overlap} {edge} {edge} {on} {period} {pulses})
VS1P_CHARGE s1p_charge 0 pulse(0 {high} {delay+start-step-overlap} {edge} {edge} {on} {period} {pulses})
VS2P_DISCHARGE s2p s2p_charge pulse(0 {high} {delay+start+plateau+step-overlap} {edge} {edge} {on} {period} {pulses})
VS2P_CHARGE s2p_charge 0 pulse(0 {high} {delay+start-2*step-overlap} {edge} {edge} {on} {period} {pulses})
VS3P_DISCHARGE s3p s3p_charge pulse(0 {high} {delay+start+plateau+2*step-overlap} {edge} {edge} {on} {period} {pulses})
VS3P_CHARGE s3p_charge 0 pulse(0 {high} {delay+start-3*step-overlap} {edge} {edge} {on} {period} {pulses})
VS4P_DISCHARGE s4p s4p_charge pulse(0 {high} {delay+start+plateau+3*step-overlap} {edge} {edge} {on} {period} {pulses})
VS4P_CHARGE s4p_charge 0 pulse(0 {high} {delay+start-4*step-overlap} {edge} {edge} {on} {period} {pulses})
VS1N_DISCHARGE s1n s1n_charge pulse(0 {high} {delay+start+period/2+plateau-overlap} {edge} {edge} {on} {period} {pulses})
VS1N_CHARGE s1n_charge 0 pulse(0 {high} {delay+start+period/2-step-overlap} {edge} {edge} {on} {period} {pulses})
VS2N_DISCHARGE s2n s2n_charge pulse(0 {high} {delay+start+period/2+plateau+step-overlap} {edge} {edge} {on} {period} {pulses})
VS2N_CHARGE s2n_charge 0 pulse(0 {high} {delay+start+period/2-2*step-overlap} {edge} {edge} {on} {period} {pulses})
VS3N_DISCHARGE s3n s3n_charge pulse(0 {high} {delay+start+period/2+plateau+2*step-overlap} {edge} {edge} {on} {period} {pulses})
VS3N_CHARGE s3n_charge 0 pulse(0 {high} {delay+start+period/2-3*step-overlap} {edge} {edge} {on} {period} {pulses})
VS4N_DISCHARGE s4n s4n_charge pulse(0 {high} {delay+start+period/2+plateau+3*step-overlap} {edge} {edge} {on} {period} {pulses})
VS4N_CHARGE s4n_charge 0 pulse(0 {high} {delay+start+period/2-4*step-overlap} {edge} {edge} {on} {period} {pulses})
.ends channel_phases

* PRE-CHARGE THROUGH OUTP
* Before the first plateau the bench drives OUTP through the charge staircase
* of the steady state, so each capacitor starts at its level through its own
* switch. Each level holds until the switch before has let go, which takes up
* to 1.8 ns after its phase falls. The bench switch opens as S1P falls and is
* never closed in class-D mode.
* The levels are SPUD's ideal ones scaled by settled, because the charge each
* flip switch takes and the low-RC MiM leave the simulated staircase 6 to 9%
* below them, and a start that far off needs two more periods to settle.
.subckt channel_precharge out
VPRECHARGE precharge 0 pwl(0 {settled*charged_4*vdd} {start-3*step+lag} {settled*charged_4*vdd} {start-3*step+lag+edge} {settled*charged_3*vdd}
+ {start-2*step+lag} {settled*charged_3*vdd} {start-2*step+lag+edge} {settled*charged_2*vdd} {start-step+lag} {settled*charged_2*vdd}
+ {start-step+lag+edge} {settled*charged_1*vdd})
VPRECHARGE_CONTROL precharge_control 0 pwl(0 {precharging} {start} {precharging} {start+edge} 0)
SPRECHARGE out precharge precharge_control 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.2 ron=1 roff=1e12
.ends channel_precharge
