Handover between two flip switches, each behind its own non-overlap cell
* Phase A rises at 1 ns and falls at 13 ns. Phase B rises at 12 ns, the 1 ns
* overlap that the sequencer allows. Each switch holds its CAP at a level of
* the channel's staircase with OUT 10 mV below.

.param step=0.01                     $ volts across each switch
.param level_a=0.5 level_b=0.5       $ CAP over VDD

* SUPPLY AND PHASES
VSUPPLY vdd 0 {vdd}
VA in_a 0 pwl(0 0 0.95n 0 1.05n {vdd} 12.95n {vdd} 13.05n 0)
VB in_b 0 pwl(0 0 11.95n 0 12.05n {vdd})

* PHASE A, TURNING OFF
XCELL_A in_a en_a vdd 0 nonoverlap_cell
VCAP_A cap_a 0 {level_a*vdd}
VOUT_A out_a 0 {level_a*vdd-step}
XSWITCH_A cap_a out_a en_a vdd 0 flip_switch

* PHASE B, TURNING ON
XCELL_B in_b en_b vdd 0 nonoverlap_cell
VCAP_B cap_b 0 {level_b*vdd}
VOUT_B out_b 0 {level_b*vdd-step}
XSWITCH_B cap_b out_b en_b vdd 0 flip_switch

* TWINS WITH NO VOLTAGE ACROSS
* A moving gate couples into OUT through the switch's overlap capacitance, and
* B's gate rising to VDD put more current into OUT than a tenth of B's
* conductance before B conducted at all. Each twin sees the same gate but no
* voltage across, so its OUT current is that coupling alone, and the deck takes
* it away from its switch's current.
XCELL_A_TWIN in_a en_a_twin vdd 0 nonoverlap_cell
VCAP_A_TWIN cap_a_twin 0 {level_a*vdd}
VOUT_A_TWIN out_a_twin 0 {level_a*vdd}
XSWITCH_A_TWIN cap_a_twin out_a_twin en_a_twin vdd 0 flip_switch
XCELL_B_TWIN in_b en_b_twin vdd 0 nonoverlap_cell
VCAP_B_TWIN cap_b_twin 0 {level_b*vdd}
VOUT_B_TWIN out_b_twin 0 {level_b*vdd}
XSWITCH_B_TWIN cap_b_twin out_b_twin en_b_twin vdd 0 flip_switch

* TEMPERATURE DERATING OF XHIGH_PO
.include $ROOT/benches/xhigh_po_derating.spice

* SOLVER
* Steps follow the edges, as in the other flip switch benches, under the
* resistance bench's 100 ps ceiling.
.option klu trtol=1

.control
set num_threads=1
let worst_gap = 1e6
let worst_pair = 0
let turn_off_ns = 0
let turn_on_ns = 0
let handover_gap_ns = 0
let measured = 0

* LEVEL PAIRS
* Capacitors 3, 2 and 1 sit at a third, a half and two thirds of VDD in SPUD's
* ideal staircase, and the drive deck starts them at 0.925 of that. A switch
* turns off later and on sooner at a lower level, so the deck runs the levels
* of the handovers between capacitors 3 and 2, on the charge and on the
* discharge staircase. The design notes give the larger gaps between
* capacitors 2 and 1.
compose levels_a values 0.308 0.463
compose levels_b values 0.463 0.308
let pair = 0
while pair < length(levels_a)
  let value_a = levels_a[pair]
  let value_b = levels_b[pair]
  alterparam level_a = $&value_a
  alterparam level_b = $&value_b
  reset
  tran 100p 26n
  let half = 0.5*v(vdd)
  meas tran factor find v(hot) at=1n

  * A OFF
  * A is off once its conductance falls to a tenth of its value just before B
  * rises, and B is on once it reaches a tenth of its value at the end.
  let conductance_a = abs(i(vout_a) - i(vout_a_twin))/0.01
  meas tran a_value find conductance_a at=11.9n
  let a_tenth = 0.1*a_value
  meas tran a_off when conductance_a=a_tenth fall=last

  * B ON
  let conductance_b = abs(i(vout_b) - i(vout_b_twin))/0.01
  meas tran b_value find conductance_b at=25.9n
  let b_tenth = 0.1*b_value
  meas tran b_on when conductance_b=b_tenth rise=1 from=12n

  * GAP, WITH B'S DELAY DERATED
  meas tran a_fall when v(in_a)=half fall=1
  meas tran b_rise when v(in_b)=half rise=1
  meas tran b_delayed when v(en_b)=half rise=1
  let delay_b = b_delayed - b_rise
  let hot_gap = (b_on - a_off - (1 - factor)*delay_b)*1e9
  let pair = pair + 1

  * A failed measurement leaves hot_gap or a_fall out of this run's plot, so
  * the count stays short and the deck prints no figure. A switch under 1 mS
  * never conducted, and its twin's difference is noise that a tenth cannot
  * time.
  if a_value > 1e-3
    if b_value > 1e-3
      let measured = measured + 1 + 0*(hot_gap + a_fall)
    end
  end
  if hot_gap < worst_gap
    let worst_gap = hot_gap
    let worst_pair = pair
    let turn_off_ns = (a_off - a_fall)*1e9
    let turn_on_ns = (b_on - b_rise)*1e9
    let handover_gap_ns = (b_on - a_off)*1e9
  end

  * The next pair's measurements must come from its own run, so a run that
  * makes no plot leaves them missing instead of reading this one again.
  destroy all
end

if measured = length(levels_a)
  let hot_handover_gap_ns = worst_gap
  echo "handover_pair = $&worst_pair"
  echo "turn_off_ns = $&turn_off_ns"
  echo "turn_on_ns = $&turn_on_ns"
  echo "handover_gap_ns = $&handover_gap_ns"
  echo "hot_handover_gap_ns = $&hot_handover_gap_ns"
else
  echo "Error: the gap was measured at $&measured of the level pairs"
end
.endc
.end
