# Stress peak row, third attempt

## What we built

The hold of the first attempt and the turn-off of the second stay. The three enable inverters that make EN_BAR, EN_COPY and EN_BAR_SHORT now have sizes of their own, chosen to reduce the kicks that an input edge couples onto a held output.

| inverter | nfet | pfet | before |
|---|---|---|---|
| XBAR, EN_BAR from the port | 2 µm | 6 µm | 2 µm and 4 µm |
| XCOPY, EN_COPY | 0.75 µm | 2.5 µm | 2 µm and 4 µm |
| XSHORT, EN_BAR_SHORT into XRELEASE | 4 µm | 8 µm | 2 µm and 4 µm |

- XBAR's stronger pfet holds EN_BAR nearer VDD while EN's edge couples through XBAR.
- XCOPY is weak, so EN_COPY's edges are slow and couple less into EN_BAR_SHORT. Its only load is XSHORT's gate.
- XSHORT is strong, so it holds EN_BAR_SHORT at its rails against EN_COPY's edges and against XRELEASE's gate, and it lets the stack go in a shorter edge.

The drawing changes only in the sizes of the six devices, and the cell is still 1,429 µm².

This is commit df19f1c.

## What we measured

`signoff run signoff/flip_switch.toml -j 4` on the committed attempt, on the extracted cells, gave these figures. At that commit stress_peak was still a stretch row, and the stress bench capped its step at 100 ps.

| row | limit | worst | where |
|---|---|---|---|
| stress_peak (stretch) | at most 1.98 V | 2.033 V, missed | ss_high, −40 C, 1.98 V |
| stress (held 0.5 ns) | at most 1.98 V | 1.982 V, missed | all twelve 1.98 V points |
| on_resistance | at most 30 Ω | 23.08 Ω | ss_low, 125 C, 1.62 V |
| turn_on | at most 3 ns | 2.86 ns | ss_low, −40 C, 1.62 V |
| off_leakage | at most 1 nA | 0.054 nA | tt, 27 C |
| area | at most 1,500 µm² | 1,429 µm² | layout |
| resistance_check | at most 10% | 0.0047% | ss_low, −40 C, 1.62 V |

DRC, LVS, PEX and LEF passed. The run took 3 min 12 s on 4 cores and 12.5 min of processor time.

The largest excursion past a rail on each node, over the twelve 1.98 V points, moved as follows.

| node | direction | second attempt | third attempt |
|---|---|---|---|
| STACK_UPPER | below VSS | 61 mV | 53 mV |
| GATE | below VSS | 46 mV | 32 mV |
| EN_BAR_SHORT | above VDD | 56 mV | 42 mV |
| EN_BAR_SHORT | below VSS | 55 mV | 29 mV |
| EN_BAR | above VDD | 50 mV | 45 mV |
| EN_COPY | above VDD | 42 mV | 38 mV |
| EN_SLOW | below VSS | 47 mV | 47 mV |

- The worst peak is still XCASCODE's Vgs, now 2.033 V, at 2.39 ns in the second discharge step at ss_high, −40 C, 1.98 V, with STACK_UPPER 53 mV below VSS as the stack lets go and XPASS opens.
- Next come EN_SLOW's dip below VSS at turn-on, which gives XSLOW_P, XLATE_P and XHOLD_PA 2.027 V (sf_low, −40 C, 1.98 V), and XRELEASE's Vgd of 2.026 V with EN_BAR_SHORT above VDD (ss_low, −40 C, 1.98 V).
- Every 1.98 V point is 2.015 to 2.033 V, and every 1.62 V point is under 1.69 V.
- The held figure rose by a millivolt, to 1.982 V at every 1.98 V point. XSHORT_N sets it in the fourth charge step, with EN_COPY 2 to 3 mV above VDD from 3.0 to 3.5 ns while the boost domain rises to CAP. We take the push to come from the boost capacitor's bottom plate, which lies over the enable band, but we have not isolated it. The weaker XCOPY pfet holds EN_COPY less firmly against it.
- turn_on moved from 2.84 to 2.86 ns.

## What we learned

Sizing the inverters lowered six of the seven kicks in the table above by 4 to 26 mV, left EN_SLOW's at 47 mV, and lowered the peak by 8 mV. A kick on a held output grows with the input's edge rate and with the coupling capacitance, and shrinks with the strength of the device that holds the output. A wider holding device also brings more coupling capacitance, so in this attempt sizing reduced the kicks and removed none of them. What is left is 29 to 53 mV past a rail on each of the seven nodes in the table, from edges inside the cell that the bench does not set. None of the three attempts meets 1.980 V at the 1.98 V points. The row stands on the pending list as out of reach with the best figure of this attempt.
