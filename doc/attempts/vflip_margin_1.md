# Vflip margin, first attempt

## What we tried

The channel's worst vflip_ratio on the schematic is 0.6119 at sf_low, −40 C, 1.62 V, and we aim at 0.625. Vflip falls by about 0.055 of VDD for each picocoulomb that a flip switch takes from its capacitor per use, so the aim needs about 0.2 pC less per use. A probe of the flip switch's schematic with ammeters in series with XTRACK, XCLEAR and XHOLD, at ss_low, −40 C, 1.62 V with CAP at two thirds of VDD, split the 0.594 pC of one use as follows, in a deck of our own with a 10 ps step ceiling.

| path | charge |
|---|---|
| through XTRACK while EN is high, the lift of the boost domain to CAP and the current into XHOLD while the hold lasts | 0.471 pC |
| through XTRACK after EN falls, into XCLEAR until the stack engages | 0.122 pC |

A shorter hold cuts the first share, so in this attempt we widened XSLOW_P, the weak pfet that times the hold, on a cell that already had its four long-off pfets at 0.18 µm (XPASS 14.4 µm, XCOPY_P 3 µm, XHOLD_PB 4.8 µm, XDELAY 4 µm) and XCLEAR at 1 µm.

## What we measured

Runs of the resistance and stress benches outside signoff, composed as signoff composes them, on the schematic.

| XSLOW_P | XTRACK | charge per use, ss_low, −40 C, 1.62 V | turn_on there | largest stress_peak of the 1.98 V points run |
|---|---|---|---|---|
| 1.2 µm | 2.0 µm | 0.370 pC | 1.897 ns | 2.081 V at ss_low and ss_high, −40 C, of six points |
| 1.5 µm | 2.5 µm | 0.325 pC | 1.615 ns | 2.106 V at ss_high, −40 C, of eight points |
| 2.0 µm | 2.5 µm | 0.284 pC | 1.555 ns | 2.299 V at fs_low, −40 C, of eight points |

The cell before the change read 0.592 pC, 1.714 ns and 2.078 V at the same six points in the same runs. The six points are ss_low, ss_high, sf_low, ff_low and tt at −40 C and ss_low at 125 C, and the eight add ff_low, 125 C and fs_low, −40 C.

## What we learned

The hold cannot be much shorter. With XSLOW_P at 1.5 µm and more, the boost bottom plate is let go while the gate still draws its charge, it is dragged below VSS, and the peak rises by 28 to 220 mV on the schematic, where the cell's goal allows none on the extracted cell. We kept XSLOW_P near the hold of the cell before the change. The second attempt narrows XTRACK instead.
