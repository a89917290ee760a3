Channel stopped straight into idle at the end of plateau +, which the stop sequence forbids
.include $ROOT/benches/adiabatic_channel_sequencer.spice

* The drive starts pre-charged with the load in its steady state, runs one
* settling period and stops at the end of the second plateau + with no short
* state. VDD stays up.
.param shorting=0 idle_time=20u

* Record from the second period, so that each low side holds its output for
* a while. The 4.5 us after the stop are three decay times of the motional branch.
.param finish={stop + 4.5u}
.param record={start + period - 4.5*step}
.tran 2n {finish} {record} uic

.control
set num_threads=1
run
write stress_stop_into_idle.raw
.endc
.end
