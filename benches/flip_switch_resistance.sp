Flip switch on-resistance, turn-on and turn-off times and bare-device check
.include $ROOT/build/netlist/flip_switch_bare.spice

.param fraction=0.5 bare_gate=0
.param step=0.01                     $ volts across the switch

* SUPPLY AND ENABLE
VSUPPLY vdd 0 {vdd}
VENABLE en 0 pulse(0 {vdd} 1n 0.3n 0.3n 8n 100n)

* CELL, CAP HELD AND OUT A STEP BELOW
VCAP cap 0 {fraction*vdd}
VOUT out 0 {fraction*vdd-step}
XDUT cap out en vdd 0 flip_switch

* TWIN WITH NO VOLTAGE ACROSS
* The gate's edges couple into OUT through the main switch's overlap
* capacitance. The twin's OUT current is that coupling alone, and the deck takes
* it away from the cell's current before it times the turn-on and turn-off.
VCAP_TWIN cap_twin 0 {fraction*vdd}
VOUT_TWIN out_twin 0 {fraction*vdd}
XTWIN cap_twin out_twin en vdd 0 flip_switch

* BARE MAIN NFET, GATE HELD AT THE BOOSTED VOLTAGE
VBARE_CAP bare_cap 0 {0.5*vdd}
VBARE_OUT bare_out 0 {0.5*vdd-step}
VBARE_GATE bare_gate 0 {bare_gate}
XBARE bare_out bare_gate bare_cap 0 flip_switch_bare

* SOLVER
* Steps follow the edges, as in the stress bench.
.option klu trtol=1

.control
set num_threads=1
let ron_max = 0
let turn_on_max = 0
let turn_off_max = 0
let gate_half = 0
let ron_half = 0
let use_charge_pc = 0

* CAP LEVELS
foreach level 0.15 0.3 0.5 0.7 0.85
  alterparam fraction = $level
  reset
  tran 100p 13n
  let conductance = abs(i(vout) - i(vout_twin))/0.01
  meas tran ron_final find conductance at=8.5n
  meas tran gate_final find v(xdut.gate) at=8.5n
  meas tran enable_half when v(en)=0.5*v(vdd) rise=1
  let ninety = 0.9*ron_final
  let tenth = 0.1*ron_final
  meas tran conducting when conductance=ninety rise=1
  meas tran enable_low when v(en)=0.5*v(vdd) fall=1
  meas tran blocking when conductance=tenth fall=last
  let ron = 1/ron_final
  let turn_on = conducting - enable_half
  let turn_off = blocking - enable_low
  if ron > ron_max
    let ron_max = ron
  end
  if turn_on > turn_on_max
    let turn_on_max = turn_on
  end
  if turn_off > turn_off_max
    let turn_off_max = turn_off
  end
  if $level = 0.5
    let gate_half = gate_final
    let ron_half = ron
  end
end

* CHARGE TAKEN PER USE
* One whole on and off cycle at two thirds of VDD, the highest level that
* capacitors 2 and 3 reach. The through current cancels in the sum of the two
* sources, which leaves the charge that the cell sends to VDD and VSS.
alterparam fraction = 0.667
reset
tran 100p 20n
meas tran charge_cap integ i(vcap) from=0.5n to=20n
meas tran charge_out integ i(vout) from=0.5n to=20n
let use_charge_pc = -(charge_cap + charge_out)*1e12

* BARE DEVICE AT HALF VDD
let bare_value = gate_half
alterparam bare_gate = $&bare_value
reset
op
let ron_bare = 0.01/abs(i(vbare_out))
let check = 100*abs(ron_half - ron_bare)/ron_bare
let turn_on_ns = turn_on_max*1e9
let turn_off_ns = turn_off_max*1e9

echo "ron_ohm = $&ron_max"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
echo "gate_half_v = $&gate_half"
echo "ron_half_ohm = $&ron_half"
echo "ron_bare_ohm = $&ron_bare"
echo "ron_check_pct = $&check"
echo "use_charge_pc = $&use_charge_pc"
.endc
.end
