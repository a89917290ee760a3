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

* PHASES AND PRE-CHARGE
.include $ROOT/benches/adiabatic_channel_phases.spice
.param on={step+overlap-edge}           $ each flip phase's high time
.param high={recycling*vdd}
.param precharging={recycling}
.param lag=2n
.param settled=0.925
.param delay=0 pulses=0               $ trains from t = 0 that never stop
XPHASES ph pl nh nl s1p s2p s3p s4p s1n s2n s3n s4n channel_phases
XPRECHARGE outp channel_precharge

* CHANNEL
XDUT vdd 0 outp outn ph pl nh nl s1p s2p s3p s4p s1n s2n s3n s4n adiabatic_channel

* TRANSDUCER
* The motional branch starts from SPUD's steady state for the mode.
RMOTIONAL outp motional_l {load_r}
LMOTIONAL motional_l motional_c {load_ls} ic={vdd*(recycling*ls_current_recycling + classd*ls_current_classd)}
CMOTIONAL motional_c outn {load_cs} ic={vdd*(recycling*cs_voltage_recycling + classd*cs_voltage_classd)}
* CP starts in the short state for recycling and at the end of plateau - for class-D.
CPARALLEL outp outn {load_cp} ic={-classd*vdd}

* SOLVER
* A truncation tolerance of 2 in place of the default 7 holds the supply charge
* of a class-D period steady to 0.01%, which the charge drift row needs. At 3
* one class-D period at tt, 125 C, 1.98 V read 0.9% low, and 1 costs 40% more
* time for no figure that moves by more than 0.1%. The recycling run takes 3,
* set in the control section. Against 2 it moved vflip_ratio and charge_ratio
* by less than 0.001 and the drift figures by up to 0.11 percentage points.
* Bypass lets a device whose terminals have not moved keep its last
* evaluation, which most of the channel's devices do on most steps.
.option klu trtol=2 bypass=1
.tran 2n {finish} uic

.control
set num_threads=1
let half = 0
option trtol=3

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
option trtol=2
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
meas tran outp_max max v(outp) from=$&period_1 to=$&period_3
meas tran outp_min min v(outp) from=$&period_1 to=$&period_3
meas tran outn_max max v(outn) from=$&period_1 to=$&period_3
meas tran outn_min min v(outn) from=$&period_1 to=$&period_3
let charge_1_pc = -1e12*charge_1
let charge_2_pc = -1e12*charge_2
let load_energy_pj = 1e12*load_energy
echo "classd_charge_1_pc = $&charge_1_pc" >> drive.txt
echo "classd_charge_2_pc = $&charge_2_pc" >> drive.txt
echo "classd_load_energy_pj = $&load_energy_pj" >> drive.txt
echo "classd_outp_max_v = $&outp_max" >> drive.txt
echo "classd_outp_min_v = $&outp_min" >> drive.txt
echo "classd_outn_max_v = $&outn_max" >> drive.txt
echo "classd_outn_min_v = $&outn_min" >> drive.txt
.endc
.end
