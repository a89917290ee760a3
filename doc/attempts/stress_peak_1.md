# Stress peak row, first attempt

## What we built

HOLD now follows EN from the start of the edge. XHOLD_ENABLE, a 2 µm nfet with EN_BAR_LATE on its gate, passes EN straight to HOLD, so XHOLD is on by the time XON has pulled PASS_GATE down and XPASS opens. The NOR's two pfets stay and take HOLD from VDD less a threshold up to VDD once EN_BAR falls. The NOR's nfet on EN_BAR is gone, because it would fight XHOLD_ENABLE until EN_BAR fell. Its nfet on EN_SLOW is now XHOLD_RELEASE, 2 µm instead of 8 µm, so that HOLD falls over a few hundred picoseconds and XHOLD lets go of BOOST_BOTTOM while the gate finishes charging. With EN low, XHOLD_ENABLE holds HOLD at EN, that is at VSS.

In the drawing XHOLD_ENABLE takes the place of the NOR's nfet on EN_BAR. EN reaches its source on metal3 from below, and its gate reaches EN_BAR_LATE on metal1 from the neighbouring column. The enable band keeps its height, which the supply ring and the VDD bar above it need, now that its tallest nfets are gone. The cell is the same size, 1,429 µm².

This is commit 0bc0fe1.

## What we measured

`signoff run signoff/flip_switch.toml -j 4` on the committed attempt, on the extracted cells, gave these figures. At that commit stress_peak was still a stretch row, and the stress bench capped its step at 100 ps.

| row | limit | worst | where |
|---|---|---|---|
| stress_peak (stretch) | at most 1.98 V | 2.101 V, missed | ss_high, −40 C, 1.98 V |
| stress (held 0.5 ns) | at most 1.98 V | 1.981 V, missed | all twelve 1.98 V points |
| on_resistance | at most 30 Ω | 23.07 Ω | ss_low, 125 C, 1.62 V |
| turn_on | at most 3 ns | 2.86 ns | ss_low, −40 C, 1.62 V |
| off_leakage | at most 1 nA | 0.054 nA | tt, 27 C |
| area | at most 1,500 µm² | 1,429 µm² | layout |
| resistance_check | at most 10% | 0.0078% | ss_low, −40 C, 1.62 V |

DRC, LVS, PEX and LEF passed. The run took 3 min 12 s on 4 cores and 12.0 min of processor time.

- At turn-on BOOST_BOTTOM now dips to −0.028 V at its lowest (fs_low, 125 C, 1.98 V), where it dipped to −0.19 V before. XON's largest Vgs is 2.008 V, down from 2.165 V.
- The worst peak is now at turn-off. XCLEAR holds 2.101 V from gate to drain, EN_BAR at VDD over BOOST_BOTTOM at −0.127 V, 11.53 ns into the first discharge step. The stack pulls GATE down while XPASS is still on, BOOST_TOP follows GATE from 1.92 V to 1.50 V, and the boost capacitor drags BOOST_BOTTOM below VSS against the 1.5 µm XCLEAR.
- Every 1.98 V point is now 2.020 to 2.101 V, and every 1.62 V point is under 1.71 V.
- The next largest peaks are kicks of 20 to 60 mV past a rail, all at turn-on. EN_BAR_SHORT's falling edge couples through XRELEASE and pulls STACK_UPPER 60 mV below VSS, which gives XCASCODE a Vgs of 2.040 V (ss_high, −40 C, 1.98 V). EN_BAR_SHORT itself kicks above VDD before it falls, which gives XRELEASE a Vgd of 2.039 V (ss_low, −40 C, 1.98 V).

## What we learned

The hold now keeps BOOST_BOTTOM within 30 mV of VSS at turn-on at every point. It costs turn-on time, because BOOST_BOTTOM is let go later, and turn_on moved from 2.49 to 2.86 ns. The bottom plate's dip has moved to turn-off, where XCLEAR alone holds it. We go after that dip next.
