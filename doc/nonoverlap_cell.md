# Non-overlap cell

## The design

nonoverlap_cell delays the rising edge of a phase input by t_nov and passes its falling edge at once, so that a flip switch turns on only after its neighbour has turned off. The channel uses twelve of them, one on each phase input. Sizes live in design/sizing.toml, and `spud netlist` renders netlist/nonoverlap_cell.spice and the layout's size include from them.

| port | direction | description |
|---|---|---|
| IN | input | phase input from the sequencer, active high |
| OUT | output | delayed phase, to the EN input of a switch |
| VDD, VSS | supply | 1.62 to 1.98 V |

The cell has four stages.

- XRESISTOR, 8 squares of sky130_fd_pr__res_xhigh_po at 0.35 µm, charges the slow node SLOW from IN. XDELAY, a 7 × 7 µm MiM capacitor, holds SLOW to VSS.
- XSENSE inverts SLOW into SLOW_BAR, and XRESTORE inverts that into DELAYED.
- The NAND of IN and DELAYED drives OUT_BAR. Its nfet on DELAYED sits next to OUT_BAR, because DELAYED arrives last on a rising edge.
- XDRIVE inverts OUT_BAR into OUT.

The sense inverter is long (0.35 µm) and its pfet is four times its nfet. The next section explains why. The NAND pfet on IN is wider than the one on DELAYED, because it starts every falling edge.

## Normal operation

### Rising edge

IN rises, and the NAND sees IN high while DELAYED is still low, so OUT stays low. SLOW charges through the resistor with a time constant near 2.8 ns at tt. When it passes the sense inverter's threshold, DELAYED rises, OUT_BAR falls and OUT rises. About 85% of t_nov at tt is the RC and the rest is the four gates.

### Falling edge

IN falls and turns on the NAND's pfet directly, so OUT falls two gate delays later, whatever SLOW is doing. SLOW then discharges through the resistor, and DELAYED falls some nanoseconds later without effect on OUT.

### Short pulses

A pulse on IN shorter than the RC's charge time leaves SLOW below the sense threshold, and OUT does not move. A 1 ns pulse took SLOW to 37% of VDD at ff_low, 125 C, 1.98 V on the extracted cell.

## Sizing the delay

The rising delay must lie between 1.5 and 3.5 ns at all 24 points, and the hot-derated delay (next section) must stay above 1.3 ns. The RC corners alone move the delay by a factor of about 1.8 between low and high RC, which leaves little room for the gates.

- With a 0.15 µm sense inverter of 1 µm nfet and 2 µm pfet, the gates after SLOW's half point added 0.68 ns at ss_high, −40 C, 1.62 V and −0.12 ns at sf_low, −40 C, 1.98 V on the schematic. The slow edge on SLOW makes the sense stage switch late at low supply. No resistor length then met both the ceiling and the hot floor.
- We swept the widths and lengths of the two inverters on the schematic at all corners and took, for each set, the resistor length that balanced the rows. A long, pfet-heavy sense inverter gave the most room. Its gate is a large part of C and does not follow the MiM's cap corner, which may be part of the reason.
- We then set the resistor length on the extracted cell. Extraction adds about 9 fF of wiring on SLOW, and at tt and 27 C it takes the rising delay from 1.90 ns on the schematic to 2.30 ns, with R read at IN within 0.7% of the schematic's.
- The plan expected about 15 squares. Its estimate had no gate of this size on SLOW, and 8 squares give 2.30 ns at tt and 27 C.

The cell meets every row with about 6% to spare on the ceiling and 5% on the hot floor, in the sign-off run of this change.

## Temperature derating

The kit's xhigh_po card gives its body resistor tc1 = −1.47e-3 − 5e-7 × rs per kelvin, with rs = 2000 Ω/sq at the nominal corner, which is −2.47e-3/K. The ngspice model does not apply it. The bench xhigh_po_temperature shows the resistance flat within 0.2% from −40 to 125 C, and the test of that bench fails if a kit update starts to apply the coefficient.

- At 125 C, 98 K above the 27 C that the model represents, silicon's resistor is 0.758 times the simulated one. The delay bench scales the whole rising delay by that factor above 27 C and prints it as hot_delay_ns. Scaling the gate delay as well is conservative.
- The row tnov_hot_derating holds hot_delay_ns to at least 1.3 ns. That floor is the 1 ns sequencer overlap plus 0.3 ns of gate-driver skew, the top of what the design review saw.
- Below 27 C the factor is 1, so the figure takes no credit for cold silicon being slower.

Cold silicon is slower than the simulation by the same coefficient. At −40 C the resistor is about 1.17 times the simulated one, so the 3.30 ns at ss_high, −40 C, 1.62 V would be about 3.8 ns on silicon. No row holds that. The cost falls on the settling time of each 12 ns step at that corner, which the channel's drive bench will show only at the simulated t_nov.

## Verification

signoff/nonoverlap_cell.toml signs the cell off against its own rows in signoff/nonoverlap_cell.limits.toml, at the six corners and 24 points of the channel, on the RC-extracted cell. The delay bench loads OUT with the extracted flip_switch, whose EN input is the load the channel gives it.

| row | figure | limit |
|---|---|---|
| rising_delay | IN rising to OUT rising, 50% points | 1.5 to 3.5 ns |
| falling_delay | IN falling to OUT falling, 50% points | at most 0.3 ns |
| pulse_rejection | OUT peak for a 1 ns IN pulse, in % of VDD | at most 10 |
| static_current | VDD current with IN high and with IN low, the larger, at tt and 27 C | at most 10 nA |
| area | cell bounding box | at most 350 µm² |
| tnov_hot_derating | rising delay derated for hot silicon | at least 1.3 ns |
| delay_check | rising delay against the hand calculation, at tt and 27 C | at most 15% |

The benches are benches/nonoverlap_cell_delay.sp and benches/nonoverlap_cell_static.sp. IN has 0.1 ns edges. The 1 ns pulse comes 32 ns after the first phase falls, when SLOW has discharged.

### Hand calculation

The delay bench reads R and C at IN from two AC points. At 1 MHz the RC branch is a plain capacitor beside the NAND's input capacitance Cg, and at 200 MHz the real and imaginary parts give R and C without Cg. The second point is kept low because the gate resistance in series with Cg adds to the real part as the square of the frequency. A run at 2 GHz on an earlier drawing read R 13% low.

The hand figure is 0.69 RC to SLOW's half point plus four gate delays, which we take as twice the two gates of the falling path. At tt and 27 C the extracted cell gives R = 20.58 kΩ and C = 136.5 fF, so 0.69 RC is 1.94 ns and the hand figure 2.18 ns, against 2.33 ns simulated, 6.1% apart. C holds the 7 × 7 µm MiM, the sense inverter's gate and the wiring on SLOW.

### Results

From `signoff run signoff/nonoverlap_cell.toml` in the CI run on a clean clone of commit 745bf7e, which ends SIGNOFF PASS. That change made the output pfet 0.18 µm long, as the next section explains.

| row | worst value | where |
|---|---|---|
| rising_delay, smallest | 1.692 ns | ff_low, −40 C, 1.98 V |
| rising_delay, largest | 3.337 ns | ss_high, −40 C, 1.62 V |
| falling_delay | 0.171 ns | ss_high, −40 C, 1.62 V |
| pulse_rejection | 0.084% of VDD | ss_low, 125 C, 1.62 V |
| static_current | 0.84 nA | tt, 27 C |
| area | 210.9 µm² | |
| tnov_hot_derating | 1.380 ns | sf_low, 125 C, 1.98 V |
| delay_check | 6.1% | tt, 27 C |

### Output pfet length

XDRIVE_P holds OUT low while the phase is low, so it is off with VDD across it for most of a period. At ff, 125 C and 1.98 V a pfet_01v8 of 0.15 µm leaks 0.18 µA per µm, and each cell took 1.5 µA, which the channel's twelve cells add to its supply charge in both drive modes. At 0.18 µm it leaks 1.2 nA per µm. Before that change the cell gave 1.673 to 3.301 ns of rising delay, 1.363 ns derated and 210.3 µm², in the run of the commit that added it.

The bench tests run the two decks on stand-in cells with a known R, C, threshold and output RC. They hold each figure to a hand value and put one stand-in just past each limit. Stand-ins with an output stuck low, or with the RC hidden from IN behind a buffer, must make ngspice fail.

## The handover with the flip switch

The non-overlap time only helps if the previous switch is off before the next one conducts. The flip switch's sign-off has a handover bench for that. Two flip switches sit behind their own non-overlap cells, the next phase rises 1 ns before the previous one falls, and the bench prints the gap from the previous switch falling to a tenth of its conductance to the next one reaching a tenth of its own. The row needs a gap of at least 0 after the next cell's delay is derated for hot silicon as above.

The row is met at all 24 points, at the channel's two handovers between capacitors 3 and 2. The worst gap is 0.237 ns at sf_low, 125 C, 1.98 V once derated, in `signoff run signoff/flip_switch.toml` on the tree of commit 2aa6df0. The bench once read the row as unmet, with −0.68 ns at ss_low, 125 C, 1.62 V at 0.85 VDD, mostly because it took the current that a moving gate couples into OUT for conduction. The flip switch now turns off sooner, and the design notes "Flip switch", section "The handover", give the runs. This cell did not change.

## Layout

layout/nonoverlap_cell.tcl draws the cell with the kit's generators through layout/devices.tcl.

- The MiM sits at the left over the VSS rail, and the resistor lies under its plate, with IN at its left end and SLOW at its right end, where the plate's connection comes down.
- Five columns follow, each a pfet over an nfet. These are the sense, restore, NAND on DELAYED, NAND on IN and output stages. A device wider than 4 µm (pfet) or 2 µm (nfet) is drawn as single-finger devices side by side, which LVS merges.
- The VSS rail with its p-tap strip runs along the bottom and the VDD rail with its n-tap strip along the top, both to the cell's edges. IN is on metal2 at the left edge and OUT on metal2 at the right edge, at different heights, so that cells can sit in a row.

The script writes the GDS before it runs Magic's full DRC. After that check, Magic writes the resistor's cell without its URPM implant, and the GDS then reads back as a generic poly resistor that fails LVS. Magic extracts the resistor as sky130_fd_pr__res_xhigh_po_0p35, which the kit defines as the generic model at 0.35 µm, and LVS matches it to the schematic.

## Cost

`signoff run signoff/nonoverlap_cell.toml -j 2`, pinned to two cores with taskset, took 76 s of wall time and 2.5 processor minutes for its 25 delay decks, one static deck, drc, lvs and pex. One extracted delay deck took 7.3 s on one thread, at ff_low, 125 C, 1.98 V.
