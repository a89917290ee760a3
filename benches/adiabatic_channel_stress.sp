Channel device stress over a cold start, a steady period, the stop sequence and the supply ramps
.include $ROOT/benches/adiabatic_channel_sequencer.spice

* The cold run records from t = 0 and ends with the drive's second period.
* The warm run records from the start of its second period, which is steady,
* through the stop, idle and the supply's fall.
.param finish={cold*stop + (1 - cold)*(power_down + ramp + 1u)}
.param record={(1 - cold)*(start + period - 4.5*step)}
.tran 2n {finish} {record} uic

.control
set num_threads=1

* POWER-UP AND COLD START
alterparam cold=1
reset
run
write stress_start.raw

* STEADY PERIOD, STOP AND POWER-DOWN
alterparam cold=0
reset
run
write stress_stop.raw
.endc
.end
