# Class-D excursion, third attempt

## What we tried

Gates that ramp slowly hold both devices at small currents for longer. We ran the H-bridge bench of the second attempt, with the channel's 600 µm high side and 200 µm low side, and ramped both gates together over 0.3, 1 and 2 ns.

## What we measured

| point | 0.3 ns | 1 ns | 2 ns |
|---|---|---|---|
| tt, 27 C, 1.8 V | 0.340 V | 0.681 V | 0.714 V |
| sf, −40 C, 1.62 V | 0.699 V | 0.706 V | 0.701 V |
| ss, −40 C, 1.62 V | 0.670 V | 0.688 V | 0.685 V |
| fs, −40 C, 1.62 V | 0.433 V | 0.645 V | 0.653 V |
| fs, 125 C, 1.98 V | 0.357 V | 0.257 V | 0.269 V |
| ff, 125 C, 1.98 V | 0.261 V | 0.261 V | 0.261 V |
| sf, 125 C, 1.98 V | 0.266 V | 0.591 V | 0.648 V |

## What we learned

Slower gates make it worse at four of the seven points and better at one. While both devices are weakly on, the one with the lower threshold for its gate voltage carries more, and it has longer to move the floating pair.

With a pfet high side and an nfet low side, both outputs floating through the dead time and CP holding −VDD between them when the new diagonal turns on, one output passes a rail by the imbalance of the two saturation currents. No sizing or timing of the drivers holds that imbalance under 0.3 V at all 24 points, and classd_excursion stands on the pending list as out of reach with 0.594 V, its best figure, held by a goal. A fix would change the H-bridge, for instance a resistance in series with each side that makes the loop current resistive, which also enters the recycling mode's output dip, and goes to review before it is built.
