# Stress row, first attempt

## What we built

BOOST_BOTTOM was held at VSS by XHOLD (40 µm) on EN_BAR_LATE, both in the turn-on hold and after turn-off. The main switch was 100 µm in 10 fingers. The layout is the first drawing, committed as 80e45b6, with the stress bench of that time (22 ns runs).

## What we measured

`signoff sim signoff/flip_switch.toml stress --corner ss_low` on the extracted cell (parasitics "rc") gave a held figure of 1.992 V at ss_low, 125 C, 1.98 V. XON held the largest voltage, Vgs from EN at VDD to BOOST_BOTTOM below VSS. BOOST_BOTTOM dips while the gate charges through the boost capacitor and XHOLD carries that current. The same run at 1.62 V stayed far from the limit.

## What we learned

The review of the change showed that XHOLD engaging at turn-off also put 2.06 to 2.17 V across XTRACK and XFOLLOW for 30 to 50 ps. We made the hold a turn-on pulse for the next attempt.
