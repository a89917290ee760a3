# Stress row, second attempt

## What we built

A NOR of EN_BAR and EN_SLOW makes HOLD, a pulse from EN rising until EN_SLOW follows, so XHOLD never pulls BOOST_BOTTOM at turn-off. The main switch is 120 µm in 24 fingers and the boost capacitor 24 µm. VSS has a low-resistance network, with its port over XHOLD, 3.7 Ω from XHOLD's sources where the first drawing had 31 Ω. This is commit 31d0c50.

## What we measured

`signoff sim signoff/flip_switch.toml stress --corner ss_low` on the extracted cell gave 1.990 V at ss_low, −40 C, 1.98 V and 1.987 V at ss_low, 125 C, 1.98 V.

- At −40 C XHOLD_PB held the most across its drain and source. HOLD_MID, between the NOR's two pfets, floated above VDD at turn-off until EN_SLOW fell.
- At 125 C XON held the most, with BOOST_BOTTOM about 0.16 V below VSS at its lowest in the hold.

The low-resistance VSS network moved XON's figure by about 2 mV only.

## What we learned

The middle node of the NOR and the enable inverters' outputs set the figure as much as the boost bottom plate does. We swapped the NOR's pfets and made the enable inverters stronger for the next attempt.
