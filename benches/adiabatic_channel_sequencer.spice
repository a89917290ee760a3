.include $ROOT/build/bench/channel_drive.spice
.include $ROOT/benches/adiabatic_channel_phases.spice
.include $ROOT/build/bench/channel_stress_probes.spice

* TIMING
.param recycling=1
.param classd={1 - recycling}
.param overlap=1n                    $ the sequencer's, each recycling phase rises this early
.param dead_time=2n                  $ between the class-D pairs
.param edge=0.1n
.param on={step+overlap-edge}        $ each flip phase's high time
.param high={recycling*vdd}
.param lag=2n
.param settled=0.925
.param ramp=1u                       $ supply rise and fall, faster than the channel expects
.param short_time=10u                $ short state of the stop sequence
.param idle_time=2u

* RUNS
* A cold run ramps VDD up from zero with every phase low and starts the drive
* from idle, with the capacitors at 0 V and the load at rest. A warm run starts
* pre-charged with the load in its steady state, as the drive bench does, and
* ends in the stop sequence. begin, stop and idle are the instants at which the
* sequencer starts, enters the short state and lets go of every phase. The
* cold start and the stop sit 4.5 steps before a plateau +, where PL and NL
* are both high and no flip phase is. Without the short state the stop comes
* at the end of the last plateau +, an overlap and an edge early, before S1P
* starts to rise.
.param cold=0
.param shorting=1
.param pulses=2                      $ periods of the drive in each run
.param delay={cold*(ramp + idle_time)}
.param begin={cold*(delay + start - 4.5*step)}
.param stop={delay + start + pulses*period - shorting*4.5*step - (1 - shorting)*(period - plateau + overlap + edge)}
* Without the short state idle follows the stop by two edges, which keeps
* the times of VSHORT increasing.
.param idle={stop + shorting*short_time + (1 - shorting)*2*edge}
.param power_down={idle + idle_time}
.param precharging={(1 - cold)*recycling}

* SUPPLY
VSUPPLY vdd 0 pwl(0 {(1 - cold)*vdd} {ramp} {vdd} {power_down} {vdd} {power_down + ramp} 0)

* SEQUENCER
* The phase trains of the drive bench are gated by run, and short holds PL
* and NL high between stop and idle.
XPHASES ph_train pl_train nh_train nl_train s1p_train s2p_train s3p_train s4p_train
+ s1n_train s2n_train s3n_train s4n_train channel_phases
VRUN run 0 pwl(0 {1 - cold} {begin + edge} {1 - cold} {begin + 2*edge} 1 {stop} 1 {stop + edge} 0)
VSHORT short 0 pwl(0 0 {stop} 0 {stop + edge} {shorting} {idle} {shorting} {idle + edge} 0)
BPH ph 0 v=v(ph_train)*v(run)
BPL pl 0 v=v(pl_train)*v(run) + {vdd}*v(short)
BNH nh 0 v=v(nh_train)*v(run)
BNL nl 0 v=v(nl_train)*v(run) + {vdd}*v(short)
BS1P s1p 0 v=v(s1p_train)*v(run)
BS2P s2p 0 v=v(s2p_train)*v(run)
BS3P s3p 0 v=v(s3p_train)*v(run)
BS4P s4p 0 v=v(s4p_train)*v(run)
BS1N s1n 0 v=v(s1n_train)*v(run)
BS2N s2n 0 v=v(s2n_train)*v(run)
BS3N s3n 0 v=v(s3n_train)*v(run)
BS4N s4n 0 v=v(s4n_train)*v(run)
XPRECHARGE outp channel_precharge

* CHANNEL
XDUT vdd 0 outp outn ph pl nh nl s1p s2p s3p s4p s1n s2n s3n s4n adiabatic_channel

* TRANSDUCER
* A warm run starts the motional branch from SPUD's state for its mode, a cold
* one at rest. In class-D mode CP starts where plateau - leaves it.
RMOTIONAL outp motional_l {load_r}
LMOTIONAL motional_l motional_c {load_ls} ic={(1 - cold)*vdd*(recycling*ls_current_recycling + classd*ls_current_classd)}
CMOTIONAL motional_c outn {load_cs} ic={(1 - cold)*vdd*(recycling*cs_voltage_recycling + classd*cs_voltage_classd)}
CPARALLEL outp outn {load_cp} ic={-classd*vdd}

* SOLVER
* The drive bench's settings, bypass included.
.option klu trtol=2 bypass=1
