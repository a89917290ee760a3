# Vflip margin, second attempt

## What we tried

A narrower XTRACK draws less current from CAP into XHOLD while the hold lasts and into XCLEAR at turn-off, and adds less capacitance to the boost domain. A weaker XCLEAR shortens the crowbar at turn-off as well. We drew the cell below from design/sizing.toml on a copy of the tree, extracted it with signoff's extraction and resistance, and ran the resistance and stress benches on the extracted netlist outside signoff, composed as signoff composes them.

| device | cell before | this attempt |
|---|---|---|
| XPASS | 12 µm, 0.15 µm | 16.8 µm, 0.18 µm |
| XCOPY_P | 2.5 µm, 0.15 µm | 3 µm, 0.18 µm |
| XSLOW_P | 0.84 µm, 0.15 µm | 1.3 µm, 0.18 µm |
| XTRACK | 3 µm | 2.2 µm |
| XCLEAR | 1.5 µm | 1.0 µm |

## What we measured

| figure | cell before | this attempt |
|---|---|---|
| charge per use, ss_low, −40 C, 1.62 V | 0.826 pC | 0.532 pC |
| charge per use, ff_low, 125 C, 1.98 V | 0.905 pC | 0.635 pC |
| turn_on, ss_low, −40 C, 1.62 V | 2.939 ns | 3.033 ns |
| stress_peak, ss_high, −40 C, 1.98 V | 2.031 V | 2.044 V, XCASCODE |

The same sizes with XSLOW_P at 1.4 µm read 2.973 ns and 0.502 pC, and still 2.044 V.

## What we learned

The charge per use fell by a third, but the turn_on row failed and the peak passed its goal of 2.034 V. The lift of the boost domain through a narrower XTRACK is slower, and on the extracted cell the last tenth of the lift sets the 90% point of the conductance. A weaker XCLEAR lets the boost domain come down less before the stack engages, and XCASCODE holds more of the boosted gate. The third attempt makes the domain lighter instead, so that a narrow XTRACK lifts it in time.
