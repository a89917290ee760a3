# Stress row, third attempt

## What we built

The NOR's pfet at VDD now takes EN_SLOW, so its middle node sits at HOLD and not above VDD at turn-off. The enable inverters XBAR, XCOPY and XSHORT are 2 µm n and 4 µm p, and the hold NOR's nfets 8 µm. XCHARGE takes VDD on its own side of the VDD port, so its return current at turn-on does not lift the logic's supply. This is commit 9e0f8ea.

## What we measured

`signoff run signoff/flip_switch.toml` on the extracted cells gave a held figure of 1.982 V at ss_low, 125 C, 1.98 V, from XON's Vgs with BOOST_BOTTOM below VSS in the hold. Every other 1.98 V point gave 1.980 or 1.981 V, mostly from XSHORT_N, whose gate EN_COPY sits about a millivolt above the VDD port. Every 1.62 V point stayed under 1.63 V. Every other row of the cell passed at all its points.

## What we learned

What remains is the current that a neighbouring edge or a moving boost plate pushes into a node held at a rail, times the resistance that holds it. It is at most 2 mV here, within the solver's tolerance of about 2 mV, and it cannot be zero in any circuit whose limit equals its supply. We stop here and keep the row on the pending list with this figure.
