Channel device stress over a cold start, a steady period, the stop sequence, the supply ramps and class-D mode
.include $ROOT/benches/adiabatic_channel_sequencer.spice

* The cold run records from t = 0 and ends with the drive's second period.
* The warm run records from the start of its second period, which is steady,
* through the stop, idle and the supply's fall. The class-D run records four
* edges of the H-bridge, from just before the first NH rise, and ends before
* its stop.
.param finish={classd*(2*period + 20n) + recycling*(cold*stop + (1 - cold)*(power_down + ramp + 1u))}
.param record={classd*(period/2 - 10n) + recycling*(1 - cold)*(start + period - 4.5*step)}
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

* CLASS-D MODE
* Three periods of trains put the stop well after the run's end.
alterparam recycling=0
alterparam pulses=3
reset
run
write stress_classd.raw
.endc
.end
