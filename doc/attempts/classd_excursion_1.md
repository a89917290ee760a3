# Class-D excursion, first attempt

## What we tried

In class-D mode PH turns on with NL and NH with PL, after a 2 ns bench dead time in which both outputs float. Each output must stay within 0.3 V of its rails (the project row classd_excursion). Before this attempt the high side's driver pulled the 600 µm pfet's gate down through a 20 µm nfet, while the low side turns on through two inverters with the slow 8 µm pull-up that keeps the recycling mode's output dip under 0.2 V. PH so led NL, and the floating output was pushed about 1 V past VDD.

We slowed the high side's turn-on to match the low side's by narrowing the driver's nfet, and ran the drive bench at the 24 points with each width, in runs of a configuration outside the project's that holds only the drive rows, on the schematic with the flip switch of this issue.

## What we measured

| high-side driver nfet | largest excursion | where | smallest |
|---|---|---|---|
| 20 µm | 1.179 V above VDD | ss_low, −40 C, 1.98 V | 0.790 V |
| 10 µm | 0.779 V | ss_low, −40 C, 1.62 V | 0.251 V |
| 9 µm | 0.671 V | ss_low, −40 C, 1.62 V | 0.165 V |
| 8 µm | 0.594 V below VSS | ss_high, 125 C, 1.98 V | 0.162 V |

Drive decks with a 12 µm and a 6 µm driver at two points, composed as signoff composes them and run outside it, gave 0.697 and 0.863 V (12 µm) and 0.732 and 0.603 V (6 µm) at fs_low, 125 C, 1.98 V and sf_low, −40 C, 1.62 V.

## What we learned

Matched timing takes the worst excursion from 1.18 to 0.59 V, with the 8 µm driver, but no width brings it under 0.3 V. With the 8 µm driver the outputs pass VSS at most points and VDD at the cold 1.62 V points. The output that the weaker side holds is pushed past its rail even when both gates move together, so the second attempt looks at the strength of the two sides.
