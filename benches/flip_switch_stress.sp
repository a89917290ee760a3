Flip switch device stress over the turn-ons of the channel
* The flipping capacitor and the transducer's parallel capacitance load CAP and
* OUT. Switches set each case's starting voltages and open 1 ns before EN rises,
* so the cell starts from its settled off state with no initial condition inside it.

.param flip_cap=40p load_cap=40p     $ flipping capacitor and the load's CP
.param cap_start=0 out_start=0       $ fractions of VDD

* SUPPLY AND ENABLE
VSUPPLY vdd 0 {vdd}
VENABLE en 0 pulse(0 {vdd} 2n 0.3n 0.3n 8n 100n)

* LOADS AND THEIR STARTING VOLTAGES
CFLIP cap 0 {flip_cap}
CLOAD out 0 {load_cap}
VCAP_START cap_set 0 {cap_start*vdd}
VOUT_START out_set 0 {out_start*vdd}
VRELEASE release 0 pwl(0 1 1n 1 1.01n 0)
SCAP cap cap_set release 0 start_switch
SOUT out out_set release 0 start_switch
.model start_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* SOLVER
* A tight truncation tolerance under a 50 ps step ceiling takes short steps
* on the edges and long ones on the plateaus. A fixed 20 ps ceiling with the
* default tolerance sampled the sharpest peaks too coarsely.
.option klu trtol=1

XDUT cap out en vdd 0 flip_switch

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* CASES
* Cold start: CAP at 0 V with OUT at VDD. Charge steps: CAP a third of VDD
* above OUT. Discharge steps: OUT a third of VDD above CAP.
compose cap_starts values 0 0.333 0.5 0.667 0.833 0 0.167 0.333 0.5
compose out_starts values 1 0 0.167 0.333 0.5 0.333 0.5 0.667 0.833
let case = 0
while case < length(cap_starts)
  let cap_value = cap_starts[case]
  let out_value = out_starts[case]
  alterparam cap_start = $&cap_value
  alterparam out_start = $&out_value
  let case = case + 1
  reset
  tran 50p 15n
  set file = stress_{$&case}.dat
  wrdata $file v(cap) v(out) v(en) v(vdd) v(xdut.en_bar) v(xdut.en_slow) v(xdut.en_bar_late) v(xdut.en_copy) v(xdut.en_bar_short) v(xdut.gate) v(xdut.boost_top) v(xdut.boost_bottom) v(xdut.pass_gate) v(xdut.pass_mid) v(xdut.stack_upper) v(xdut.stack_lower) v(xdut.hold) v(xdut.hold_mid)
end
echo "stress_cases = $&case"
.endc
.end
