# Handover row, first attempt

## What we built

The handover and resistance benches now subtract the current that a moving gate couples into OUT. Each switch of the handover bench has a twin on the same phase, behind its own nonoverlap_cell, with CAP and OUT at the same level, and the bench reads each switch's conductance from the difference of the two OUT currents. The resistance bench has one twin that shares EN. The cell did not change, and the handover bench still held both switches at 0.85 VDD. The handover deck's step ceiling went from 20 to 50 ps.

This is commit a42243a.

## What we measured

`signoff run signoff/flip_switch.toml -j 2` on a clean clone of the commit, on the extracted cells, ended SIGNOFF OPEN with only the two stress rows open.

| row | limit | worst | where |
|---|---|---|---|
| handover | at least 0 ns | 0.731 ns | ff_low, 125 C, 1.98 V |
| turn_on | at most 3 ns | 2.918 ns | ss_low, −40 C, 1.62 V |
| on_resistance | at most 30 Ω | 23.08 Ω | ss_low, 125 C, 1.62 V |
| stress (held 0.5 ns) | at most 1.98 V | 1.982 V, out of reach | every 1.98 V point |
| stress_peak | at most 1.98 V | 2.032 V, out of reach | ss_high, −40 C, 1.98 V |
| off_leakage | at most 1 nA | 0.054 nA | tt, 27 C |
| area | at most 1,500 µm² | 1,429 µm² | layout |
| resistance_check | at most 10% | 0.0014% | ss_low, −40 C, 1.62 V |

- The gap is positive at all 24 points, where the bench before the twins gave −0.68 ns at worst and 14 points below 0 on the same cell.
- The turn-on row lost 0.06 ns, from 2.858 ns, because the coupling of the rising gate had made the switch look on early.
- The previous switch now falls to a tenth 0.63 to 1.40 ns after its EN falls, by the resistance bench's turn_off_ns.

## What we learned

Most of the shortfall was the bench counting coupling as conduction. A review of commit a42243a then found that 0.85 VDD, which the bench had taken as the hardest level, is the easiest once the coupling is gone, because a switch at a low level turns on early and off late. Commit d8cf8f6 ran the bench at the channel's two handovers between capacitors 3 and 2, at 0.308 and 0.463 of VDD, on the same cell. `signoff run signoff/flip_switch.toml` on the tree of that commit gave −0.018 ns at ss_low, 125 C, 1.98 V, the only point below 0, and 2.918 ns for turn_on as before. The second attempt shortens the turn-off.
