Channel drive, charge-recycling mode and then class-D mode on the same instance
.include $ROOT/build/bench/channel_drive.spice

* MODE
* alterparam and reset take the same instance from recycling to class-D.
.param recycling=1
.param overlap=1n                    $ the sequencer's, each recycling phase rises this early
.param dead_time=2n                  $ between the class-D pairs
.param edge=0.1n
.param classd=1-recycling
.param finish={recycling*(start+3*period) + classd*2.5*period + 2n}

* SUPPLY
VSUPPLY vdd 0 {vdd}

* H-BRIDGE PHASES
* In recycling mode PL and NL start high in the short state, so they are
* written as low pulses there and as high pulses in class-D mode.
VPH ph 0 pulse(0 {vdd} {recycling*(start-overlap)} {edge} {edge} {recycling*(plateau+overlap) + classd*(period/2-dead_time) - edge} {period})
VNH nh 0 pulse(0 {vdd} {recycling*(start+period/2-overlap) + classd*period/2} {edge} {edge} {recycling*(plateau+overlap) + classd*(period/2-dead_time) - edge} {period})
VPL pl 0 pulse({recycling*vdd} {classd*vdd} {recycling*(start-4*step) + classd*period/2} {edge} {edge} {recycling*(period/2-step-overlap) + classd*(period/2-dead_time) - edge} {period})
VNL nl 0 pulse({recycling*vdd} {classd*vdd} {recycling*(start+plateau+5*step)} {edge} {edge} {recycling*(period/2-step-overlap) + classd*(period/2-dead_time) - edge} {period})

* FLIP PHASES
* Each is high twice a period, once in its discharge step and once in its
* charge step, so each is two pulse trains in series.
.param on={step+overlap-edge}
.param high={recycling*vdd}
VS1P_DISCHARGE s1p s1p_charge pulse(0 {high} {start+plateau-overlap} {edge} {edge} {on} {period})
VS1P_CHARGE s1p_charge 0 pulse(0 {high} {start-step-overlap} {edge} {edge} {on} {period})
VS2P_DISCHARGE s2p s2p_charge pulse(0 {high} {start+plateau+step-overlap} {edge} {edge} {on} {period})
VS2P_CHARGE s2p_charge 0 pulse(0 {high} {start-2*step-overlap} {edge} {edge} {on} {period})
VS3P_DISCHARGE s3p s3p_charge pulse(0 {high} {start+plateau+2*step-overlap} {edge} {edge} {on} {period})
VS3P_CHARGE s3p_charge 0 pulse(0 {high} {start-3*step-overlap} {edge} {edge} {on} {period})
VS4P_DISCHARGE s4p s4p_charge pulse(0 {high} {start+plateau+3*step-overlap} {edge} {edge} {on} {period})
VS4P_CHARGE s4p_charge 0 pulse(0 {high} {start-4*step-overlap} {edge} {edge} {on} {period})
VS1N_DISCHARGE s1n s1n_charge pulse(0 {high} {start+period/2+plateau-overlap} {edge} {edge} {on} {period})
VS1N_CHARGE s1n_charge 0 pulse(0 {high} {start+period/2-step-overlap} {edge} {edge} {on} {period})
VS2N_DISCHARGE s2n s2n_charge pulse(0 {high} {start+period/2+plateau+step-overlap} {edge} {edge} {on} {period})
VS2N_CHARGE s2n_charge 0 pulse(0 {high} {start+period/2-2*step-overlap} {edge} {edge} {on} {period})
VS3N_DISCHARGE s3n s3n_charge pulse(0 {high} {start+period/2+plateau+2*step-overlap} {edge} {edge} {on} {period})
VS3N_CHARGE s3n_charge 0 pulse(0 {high} {start+period/2-3*step-overlap} {edge} {edge} {on} {period})
VS4N_DISCHARGE s4n s4n_charge pulse(0 {high} {start+period/2+plateau+3*step-overlap} {edge} {edge} {on} {period})
VS4N_CHARGE s4n_charge 0 pulse(0 {high} {start+period/2-4*step-overlap} {edge} {edge} {on} {period})

* CHANNEL
XDUT vdd 0 outp outn ph pl nh nl s1p s2p s3p s4p s1n s2n s3n s4n adiabatic_channel

* PRE-CHARGE THROUGH OUTP
* Before the first plateau the bench drives OUTP through the charge staircase
* of the steady state, so each capacitor starts at its level through its own
* switch. Each level holds until the switch before has let go, which takes up
* to 1.8 ns after its phase falls. The bench switch opens as S1P falls and is
* never closed in class-D mode.
* The levels are SPUD's ideal ones scaled by settled, because the charge each
* flip switch takes and the low-RC MiM leave the simulated staircase 6 to 9%
* below them, and a start that far off needs two more periods to settle.
.param lag=2n
.param settled=0.925
VPRECHARGE precharge 0 pwl(0 {settled*charged_4*vdd} {start-3*step+lag} {settled*charged_4*vdd} {start-3*step+lag+edge} {settled*charged_3*vdd}
+ {start-2*step+lag} {settled*charged_3*vdd} {start-2*step+lag+edge} {settled*charged_2*vdd} {start-step+lag} {settled*charged_2*vdd}
+ {start-step+lag+edge} {settled*charged_1*vdd})
VPRECHARGE_CONTROL precharge_control 0 pwl(0 {recycling} {start} {recycling} {start+edge} 0)
SPRECHARGE outp precharge precharge_control 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.2 ron=1 roff=1e12

* TRANSDUCER
* The motional branch starts from SPUD's steady state for the mode.
RMOTIONAL outp motional_l {load_r}
LMOTIONAL motional_l motional_c {load_ls} ic={vdd*(recycling*ls_current_recycling + classd*ls_current_classd)}
CMOTIONAL motional_c outn {load_cs} ic={vdd*(recycling*cs_voltage_recycling + classd*cs_voltage_classd)}
* CP starts in the short state for recycling and at the end of plateau - for class-D.
CPARALLEL outp outn {load_cp} ic={-classd*vdd}

* SOLVER
* A truncation tolerance of 2 in place of the default 7 holds the supply charge
* of a period steady to 0.01%, which the charge drift row needs. At 3 one
* class-D period at tt, 125 C, 1.98 V read 0.9% low, and 1 costs 40% more time
* for no figure that moves by more than 0.1%.
.option klu trtol=2
.tran 2n {finish} uic

.control
set num_threads=1
let half = 0

* RECYCLING MODE
* OUTP ends its charge staircase as S1P falls at the end of each period, and
* OUTN half a period earlier. Periods run from one PH rise to the next.
run
let half = 0.5*v(vdd)
let load_power = (v(outp) - v(motional_l))*i(lmotional)
meas tran supply_v find v(vdd) at=1n
meas tran period_1 when v(ph)=half rise=2
meas tran period_2 when v(ph)=half rise=3
meas tran period_3 when v(ph)=half rise=4
meas tran charge_1 integ i(vsupply) from=$&period_1 to=$&period_2
meas tran charge_2 integ i(vsupply) from=$&period_2 to=$&period_3
meas tran load_energy integ load_power from=$&period_2 to=$&period_3
meas tran vflip_outp_1 find v(outp) when v(s1p)=half fall=5
meas tran vflip_outp_2 find v(outp) when v(s1p)=half fall=7
meas tran vflip_outn_1 find v(outn) when v(s1n)=half fall=3
meas tran vflip_outn_2 find v(outn) when v(s1n)=half fall=5
let charge_1_pc = -1e12*charge_1
let charge_2_pc = -1e12*charge_2
let load_energy_pj = 1e12*load_energy
echo "supply_v = $&supply_v" > drive.txt
echo "recycling_charge_1_pc = $&charge_1_pc" >> drive.txt
echo "recycling_charge_2_pc = $&charge_2_pc" >> drive.txt
echo "recycling_load_energy_pj = $&load_energy_pj" >> drive.txt
echo "vflip_outp_1_v = $&vflip_outp_1" >> drive.txt
echo "vflip_outp_2_v = $&vflip_outp_2" >> drive.txt
echo "vflip_outn_1_v = $&vflip_outn_1" >> drive.txt
echo "vflip_outn_2_v = $&vflip_outn_2" >> drive.txt

* CLASS-D MODE
* CP starts where plateau - leaves it, so the load is steady from the start.
* The channel's own nodes charge up in the first half period, and the periods
* run from one NH rise to the next.
alterparam recycling=0
reset
run
let half = 0.5*v(vdd)
let load_power = (v(outp) - v(motional_l))*i(lmotional)
meas tran period_1 when v(nh)=half rise=1
meas tran period_2 when v(nh)=half rise=2
meas tran period_3 when v(nh)=half rise=3
meas tran charge_1 integ i(vsupply) from=$&period_1 to=$&period_2
meas tran charge_2 integ i(vsupply) from=$&period_2 to=$&period_3
meas tran load_energy integ load_power from=$&period_2 to=$&period_3
let charge_1_pc = -1e12*charge_1
let charge_2_pc = -1e12*charge_2
let load_energy_pj = 1e12*load_energy
echo "classd_charge_1_pc = $&charge_1_pc" >> drive.txt
echo "classd_charge_2_pc = $&charge_2_pc" >> drive.txt
echo "classd_load_energy_pj = $&load_energy_pj" >> drive.txt
.endc
.end
