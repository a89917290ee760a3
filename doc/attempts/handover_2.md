# Handover row, second attempt

## What we built

XSLOW's nfet, which pulls EN_SLOW down when EN falls, went from 0.42 to 1.0 µm. Its pfet stays at 0.84 µm, so EN_SLOW still rises slowly at turn-on and the hold lasts about as long as before, while EN_BAR_LATE rises and the stack engages sooner at turn-off. The layout takes the size from design/sizing.toml, and the cell keeps its 1,429 µm².

We first made this change at commit 2c87381, with the bench at 0.85 VDD, and took it back at commit 8a395b7 for the stress it puts on XCASCODE in the channel. Commit 6ea8f4d made it again once the bench ran at the level pairs, and commit 2aa6df0 set the handover deck's step ceiling to 100 ps.

## What we measured

`signoff run signoff/flip_switch.toml` on the tree of commit 2aa6df0, on the extracted cells, ended SIGNOFF OPEN with only the two stress rows open. `signoff run signoff/nonoverlap_cell.toml` on the tree of commit 2c87381, with the same cell, ended SIGNOFF PASS.

| row | limit | worst | where |
|---|---|---|---|
| handover | at least 0 ns | 0.237 ns | sf_low, 125 C, 1.98 V |
| turn_on | at most 3 ns | 2.939 ns | ss_low, −40 C, 1.62 V |
| on_resistance | at most 30 Ω | 23.08 Ω | ss_low, 125 C, 1.62 V |
| stress (held 0.5 ns) | at most 1.98 V | 1.982 V, out of reach | every 1.98 V point |
| stress_peak | at most 1.98 V | 2.032 V, out of reach | ss_low, −40 C, 1.98 V |
| off_leakage | at most 1 nA | 0.054 nA | tt, 27 C |
| area | at most 1,500 µm² | 1,429 µm² | layout |
| resistance_check | at most 10% | 0.0012% | ss_low, −40 C, 1.62 V |

- At commit 2c87381, with the bench at 0.85 VDD, the gap was 0.944 ns at worst and grew by 0.09 to 0.53 ns at every point.
- The previous switch now falls to a tenth 0.43 to 0.83 ns after its EN falls, by the resistance bench's turn_off_ns, and one on and off cycle takes 0.64 to 1.17 pC from CAP and OUT, where it took 0.76 to 1.41 pC.
- The turn-on grew by 0.004 to 0.025 ns, and the turn-on row keeps 0.061 ns.
- Both stress figures keep their worst values. The peak moved by −2 to +6 mV at single points, and the held figure by 2 mV at most.

## What we learned

The sooner stack shortens the crowbar through XTRACK, which raised vflip_ratio by 0.004 to 0.005 in the channel's drive deck at the two points that the design notes give. `signoff run signoff/adiabatic_channel.toml -j 6` on the tree of commit 2c87381 read vflip_ratio 0.6119 at worst over the 24 points, against 0.6078 before.

The same run showed the cost. In the channel's stress bench, the switches of capacitor 1 turn off with CAP near 0.80 VDD, which the cell's own stress bench never does, and the sooner stack pulls STACK_UPPER down while GATE is still near 3.2 V. GATE less STACK_UPPER, across XCASCODE, peaked at 2.08 to 2.29 V at the twelve 1.98 V points, where the 0.42 µm cell gave 1.95 to 2.12 V in the same run files. The channel's stress_peak figure rose from 2.228 to 2.286 V at worst, at ss_high, −40 C, 1.98 V on XS1N's cascode.

The handover row needs the sooner stack at the level pairs, and the channel's instantaneous row is missed with either nfet, so we kept 1.0 µm. A stack that keeps XCASCODE under the boosted gate would give both.
