# Stress peak row, second attempt

## What we built

The hold of the first attempt stays. XOFF_ENABLE and XOFF_LATE, the two series pfets that lift PASS_GATE at turn-off, are 3 µm each instead of 2 µm, and XFOLLOW, which keeps PASS_GATE on BOOST_BOTTOM while GATE is high, is 0.42 µm instead of 1 µm. At turn-off the pfets now overcome XFOLLOW as soon as the stack starts to pull GATE down, so XPASS lets go of BOOST_TOP earlier and less of the boost capacitor's charge leaves with GATE. The drawing changes only in the sizes of the three devices, and the cell is still 1,429 µm².

This is commit a46ae24.

## What we measured

`signoff run signoff/flip_switch.toml -j 4` on the committed attempt, on the extracted cells, gave these figures. At that commit stress_peak was still a stretch row, and the stress bench capped its step at 100 ps.

| row | limit | worst | where |
|---|---|---|---|
| stress_peak (stretch) | at most 1.98 V | 2.041 V, missed | ss_high, −40 C, 1.98 V |
| stress (held 0.5 ns) | at most 1.98 V | 1.981 V, missed | all twelve 1.98 V points |
| on_resistance | at most 30 Ω | 23.07 Ω | ss_low, 125 C, 1.62 V |
| turn_on | at most 3 ns | 2.84 ns | ss_low, −40 C, 1.62 V |
| off_leakage | at most 1 nA | 0.054 nA | tt, 27 C |
| area | at most 1,500 µm² | 1,429 µm² | layout |
| resistance_check | at most 10% | 0.0027% | ss_low, −40 C, 1.62 V |

DRC, LVS, PEX and LEF passed. The run took 3 min 31 s on 4 cores and 13.6 min of processor time.

- At turn-off BOOST_TOP now follows GATE down by 0.28 V where it fell by 0.40 V, and BOOST_BOTTOM dips to −0.032 V at its lowest (ss_high, −40 C, 1.98 V, the first charge step), where it dipped to −0.127 V. XCLEAR's largest Vgd at turn-off is 2.006 V, down from 2.101 V.
- The worst peak is now at turn-on. XCASCODE holds 2.041 V from gate to source at 2.37 ns in the second discharge step, with its gate at VDD and STACK_UPPER 61 mV below VSS. As the stack lets go, EN_BAR_SHORT's falling edge couples into the stack through XRELEASE and PASS_GATE's falling edge couples into GATE through XPASS, and GATE and STACK_UPPER float below VSS until XPASS conducts.
- Every 1.98 V point is now 2.017 to 2.041 V, and every 1.62 V point is under 1.71 V.
- Just below come the enable copies' kicks past their rails. EN_BAR_SHORT kicks 56 mV above VDD as EN_COPY rises, which gives XRELEASE a Vgd of 2.038 V (ss_low, −40 C, 1.98 V), and 55 mV below VSS at turn-off. EN_BAR kicks 50 mV above VDD as EN rises, and EN_SLOW 47 mV below VSS as EN_BAR falls.

## What we learned

Neither dip of the boost bottom plate sets the peak any more. What is left is a set of kicks of 40 to 60 mV, each on a node that a device holds at a rail or that floats for a moment, when a neighbouring edge couples into it. The largest are on the stack and GATE as the stack lets go, and on the outputs of the enable inverters. We go after those in the next attempt.
