# Class-D excursion, second attempt

## What we tried

When PH and NL turn on, both start with VDD across them and both are in saturation, while CP still holds −VDD between the outputs. The same current flows through both, apart from what charges the outputs' few picofarads to ground. If PH can carry more than NL, OUTP rises until PH leaves saturation, and OUTN, a whole VDD above OUTP, is pushed past VDD until NL's own current rises to match through its output conductance or a drain junction clamps it. If NL can carry more, OUTP is pulled below VSS the same way. Only the ratio of the two saturation currents sets the excursion, not the timing.

We tested that with a bench of the H-bridge alone outside signoff: PH, NL and the off NH and PL at the channel's sizes, CP of 40 pF starting at −VDD, 2 pF from each output to VSS, and ideal gate ramps of 0.3 ns that start together. We varied the high side's width. We also ran the channel's drive bench at the 24 points with a 700 µm high side and the 8 µm driver of the first attempt.

## What we measured

Largest excursion past a rail in the H-bridge bench, where PH has 60 fingers of the width given.

| point | 60 × 10 µm | 60 × 13 µm | 60 × 16 µm |
|---|---|---|---|
| tt, 27 C, 1.8 V | 0.340 V | 0.220 V | 0.456 V |
| sf, −40 C, 1.62 V | 0.699 V | 0.656 V | 0.575 V |
| ss, −40 C, 1.62 V | 0.670 V | 0.545 V | 0.278 V |
| fs, −40 C, 1.62 V | 0.433 V | 0.182 V | 0.203 V |
| fs, 125 C, 1.98 V | 0.357 V | 0.720 V | 0.881 V |
| ff, 125 C, 1.98 V | 0.261 V | 0.589 V | 0.779 V |
| sf, 125 C, 1.98 V | 0.266 V | 0.282 V | 0.646 V |

The channel with a 700 µm high side read 0.187 to 0.661 V over the 24 points, 0.661 V at ss_high, 125 C, 1.98 V, against 0.162 to 0.594 V with 600 µm.

## What we learned

Even with gates that move exactly together, the width that keeps one point under 0.3 V takes another over it. The cold, low-supply points need a high side 1.6 times wider than the one that suits the hot, high-supply points, because the pfet's current falls against the nfet's from hot to cold and from 1.98 to 1.62 V, and sf against fs moves it further. The third attempt slows both gates together, to see whether a gentler start spreads the imbalance over less charge.
