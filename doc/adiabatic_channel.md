# Channel

## The design

adiabatic_channel is one differential charge-recycling channel. `spud netlist` writes it from netlist/adiabatic_channel.spice and the `[adiabatic_channel]` table of design/sizing.toml. It has the ports of the plan, and idle is every phase input low.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| OUTP, OUTN | output | transducer terminals |
| PH, PL, NH, NL | input | H-bridge phases, active high |
| S1P to S4P, S1N to S4N | input | flip-switch phases, active high |

Every phase input goes through its own nonoverlap_cell, which delays the rising edge and passes the falling one. The parts behind the twelve cells are listed below.

| part | devices | drive from the non-overlap cell |
|---|---|---|
| PH, NH | pfet_01v8, 600 µm in 60 fingers, L = 0.18 µm | one inverter, n 20 µm, p 40 µm |
| PL, NL | nfet_01v8, 200 µm in 20 fingers | two inverters, n 2 and 10 µm, p 4 and 20 µm |
| flipping capacitors 1 to 4 | 22 MiM units of 30 × 30 µm each, 40.1 pF, bottom plate on VSS | |
| switches of capacitors 1 to 3 | flip_switch, one to each output | the cell's own EN input |
| switches of capacitor 4 | nfet_01v8, 50 µm in 5 fingers, one to each output | two inverters, n 1 and 4 µm, p 2 and 8 µm |

- The netlist writer draws each capacitor as the whole number of units nearest to the capacitance that the sizing file states. It takes the kit's nominal MiM coefficients for that, 2.0 fF/µm² and 0.19 fF/µm, so 40 pF becomes 22 units and 40.1 pF. The post script uses the drawn value.
- Every pfet of the channel is 0.18 µm long, and every nfet 0.15 µm.
- The channel has no layout yet. Its rows are measured on the schematic, with the schematic netlists of flip_switch and nonoverlap_cell.

### Starting and stopping

The sequencer that drives the phases must keep to three rules, which the stress bench exercises.

- The channel enters idle only through the stop sequence. The staircase in progress finishes, PL and NL then hold both outputs at VSS (the short state) for at least 10 µs, and only then does every phase go low. With both outputs at VSS the motional branch rings down with a time constant 2L/R of 1.5 µs, so CS has given its charge back to the load long before the outputs float. A stop straight into idle leaves that charge on CP.
- Every phase is low before VDD starts to fall. A flip switch that is on as VDD collapses keeps its gate boosted with its pull-down stack unpowered (finding R5 of the flip switch review).
- Every phase is low while VDD rises. A flip switch enabled during the ramp stays off until its phase falls again (finding R8).

## Choices made by measurement

We chose the sizes below with short runs of the drive deck, outside signoff, at the points named.

- **Capacitor 1.** The plan allows a pfet alone, because capacitor 1 stays between 0.67 and 0.83 VDD. With a 100 µm pfet and its well on VDD, the bench at ss_low, −40 C, 1.62 V pre-charged capacitor 1 to 0.11 V instead of 1.08 V, because at 1.08 V the pfet has about 1 V of gate drive and its threshold is raised by the well. The channel reached 0.603 and drifted 3.3% between periods. With flip_switch on capacitor 1 it reached 0.610. Capacitor 1 sits at 0.85 VDD at most, where the flip switch's cascode stays under 1.98 V.
- **Capacitor 4.** An nfet of 50 µm and one of 100 µm gave the same Vflip/VDD at ss_low, −40 C, 1.62 V, 0.6100 and 0.6100, so capacitor 4 takes 50 µm.
- **High side width.** The bench's class-D mode turns PH and NL on together. When the pfet is much weaker than the nfet, the nfet pulls its output down first and drags the floating load's other end below VSS, where it can turn on the off nfet switches of the capacitors. With a 100 µm pfet that end reached −0.88 V at tt and class-D charge drifted 3.2% a period. A 500 µm pfet of 0.15 µm brought it to −0.08 V at tt. The final 600 µm pfet of 0.18 µm leaves −0.46 V at tt, and class-D charge drifts 0.1% at most over the 24 points, but the excursion remains an open point.
- **Pfet length.** At ff, 125 C and 1.98 V a pfet_01v8 of 0.15 µm leaks 0.18 µA per µm with its gate off, against 1.2 nA at 0.18 µm, and the off high-side pfet alone took 91 µA. That charge costs both modes alike and took charge_ratio to 0.573 at ff_low, 125 C, 1.98 V. With 0.18 µm pfets in the channel, widened from 500 to 600 µm on the high side, it read 0.458.
- **Low-side turn-on.** We took this one with runs of the stress and drive decks. When PL turns on at the end of the discharge staircase, it takes OUTP from the level of capacitor 4 to VSS, and the current of that last step flows through CP and NL, which holds OUTN. With equal low sides the held output then dips by about a third of that level, 0.232 V at ff_low, 125 C, 1.98 V with a 20 µm pull-up in the low-side driver. A weaker pull-up turns the low side on more slowly and spreads the step. In runs of the stress and drive decks at that point, composed as signoff composes them, a pull-up of 4, 8, 12 and 20 µm gave a dip of 0.193, 0.198, 0.215 and 0.232 V and a charge_ratio of 0.453, 0.436, 0.431 and 0.430. Class-D mode draws less charge with the slower low side, 411 pC a period at 4 µm against 433 pC at 20 µm, which raises the ratio. The driver now has an 8 µm pull-up. The slower low side also lets class-D mode take an output much further past VDD, which we take to be PH lifting its output, and through CP the other output that sat at VDD, before NL pulls that one down. We did not look at the waveforms. Probes of the drive deck with the extreme values of each output over the last class-D period, composed like the runs above, gave 1.04 V above VDD at sf_low, −40 C, 1.62 V and 1.05 V above VDD at fs_low, 125 C, 1.98 V with the 8 µm pull-up, against 0.09 V and 0.46 V with 20 µm. No row covers class-D mode, and this stands on the pending list.
- **Non-overlap cell output.** The drive pfet of each nonoverlap_cell holds OUT low while its phase is low, and at 0.15 µm it leaked 1.5 µA per cell at the same point. It is now 0.18 µm long, and charge_ratio there reads 0.430. nonoverlap_cell still ends SIGNOFF PASS (its rising delay now spans 1.692 to 3.337 ns, its hot derated delay is 1.380 ns at least, and its area is 210.9 µm²).

## Drive bench

benches/adiabatic_channel_drive.sp runs the channel in recycling mode and then, after `alterparam recycling=0` and `reset`, in class-D mode on the same instance. It names only the channel's ports.

### Inputs

`make benches` runs `spud bench`, which writes build/bench/channel_drive.spice from spec/channel.toml and design/sizing.toml. The deck includes it from $ROOT. It holds the following.

- The period, the step time, the plateau and the load's R, LS, CS and CP.
- SPUD's phasor steady state of the motional branch, per volt of supply, at the instant each run starts. The recycling run starts 50 ns before plateau +, so its state is the plateau state moved back by that much. The class-D run starts as PH rises.
- The capacitor levels after each charge step from the charge balance of the drawn capacitors.

### Recycling mode

- Each recycling phase rises 1 ns before the phase it follows falls, the overlap that the sequencer allows. Edges take 0.1 ns.
- The run starts in the short state and first drives OUTP through the charge staircase of the steady state from a bench source, through a bench switch of 1 Ω, while S4P to S1P close in turn. Each capacitor so starts near its level through its own switch, and no `.ic` is set inside the channel. Each level holds until 2 ns after the phase before has fallen, because the handover bench of that time read up to 1.8 ns for a flip switch to let go.
- The levels are SPUD's ideal ones times 0.925. The switches' charge per use, the low-RC MiM and the overlap leave the simulated staircase 6 to 9% under the ideal levels, and a start that far off needs two more periods to settle. In a six-period run of an earlier state of the netlist at ss_low, −40 C, 1.62 V, Vflip drifted 0.61% between the second and third periods from the ideal levels, and 0.15% from levels 0.92 times as high.
- Three periods follow. Each runs from one PH rise to the next, and the deck measures the last two.

### Class-D mode

- PH and NL are high together for half a period less the 2 ns bench dead time, and so are NH and PL in the other half. Every flip phase stays low, and the bench switch stays open.
- CP starts at −VDD, where plateau − leaves it, and LS and CS start from SPUD's class-D state. The channel's own nodes charge up in the first half period, so the deck measures the two periods from the first NH rise to the third.

### Figures

The deck writes drive.txt in its run folder, and `python3 -m spud.drive` turns it into the figures. The post script fails on a missing, repeated, garbled, non-finite or non-positive value, on a missing limits row, and when either output ends its staircase under a tenth of VDD.

| figure | what it is |
|---|---|
| vflip_ratio | output at the fall of the S1 phase input that ends its rising staircase, over VDD, the worse of OUTP and OUTN in the last period |
| vflip_drift_pct | magnitude of the change of each output's Vflip between the last two periods, over the last, the worse output |
| charge_drift_pct | the same for the supply charge of a period, the worse mode |
| charge_ratio | recycling supply charge of the last period over the class-D one |
| vflip_model_error_pct | magnitude of vflip_ratio against the charge balance of the drawn capacitors on CP, over the balance |
| charge_model_error_pct | magnitude of charge_ratio against SPUD's supply-charge model for the drawn sizes, over the model |
| efficiency_error_pct | magnitude of the recycling efficiency into R against the published expression at the simulated Vflip, over the expression |
| pass | 1 when vflip_ratio and charge_ratio both meet the locked limits, which it reads from the limits file |
| pass_margin | the smaller relative margin of those two, negative when one fails |

### Solver

The deck uses KLU and a truncation tolerance of 2, with `tran 2n` and `uic`. At 3 one class-D period at tt, 125 C, 1.98 V read 0.9% low in a six-period run, and 1 took 40% longer. At ss_low, −40 C, 1.62 V no figure moved by more than 0.1% between 1 and 2.

## Idle bench

benches/adiabatic_channel_idle.sp holds all twelve phase inputs at VSS with the outputs on the BVD load at rest. It starts from rest with `uic`, so the supply steps to VDD at 0 s, and takes the mean VDD current from 10 to 20 µs as that window's charge over its length. It also solves the operating point of the same netlist, with ngspice's transient fallback for the operating point turned off, and prints the difference as op_error_pct for the project row idle_op_check.

- The deck integrates with Gear. With the trapezoidal rule the supply current after the step swung by ±0.11 µA from step to step around its 0.02 µA mean.
- The window is an integral and not `meas avg`, which read a sloping stand-in current 0.24% off where 10 µs fell between two time points, in a stand-in run of the tests.
- When Newton, gmin and source stepping all fail, ngspice takes the operating point from a transient from rest by default. A stand-in with an inductor across the supply then read 18.5 µA with no error, so the deck turns that fallback off.
- In runs of the deck composed as the tests compose it, the channel's current was within 0.1% of the window mean 0.13 µs after the supply step at 1.8 V. The outputs float, at 0.65 V in the transient and 1.07 V at the operating point, and the supply current hardly depends on where.
- tests/test_idle.py checks the deck on nine stand-ins, among them a resistor worked by hand, cases just inside and just past the 1 µA limit, a transient above and below the operating point, an op_error_pct of 9.90% and 10.09% against the 10% of idle_op_check, a missing subcircuit and an operating point that fails.

## Stress bench

benches/adiabatic_channel_stress.sp runs the channel through the cases below and saves every net that a device of the channel touches. `python3 -m spud.stress` reads the saved nets with the three netlists of the run and prints the worst device voltages over both runs. The bench probes nets inside the channel, so no layout fault may rely on it.

| run | what it does | recorded |
|---|---|---|
| cold | VDD ramps from 0 V in 1 µs with every phase low, the channel idles for 2 µs, and the drive starts with the capacitors at 0 V and the load at rest for two periods | all of it |
| warm | the drive starts pre-charged with the load in its steady state as in the drive bench, runs two periods, then the short state holds for 10 µs, every phase goes low, and 2 µs later VDD falls to 0 V in 1 µs | from the second period, which is steady |

- benches/adiabatic_channel_phases.spice holds the phase trains and the pre-charge of the drive bench, and both decks use it. The stress decks gate the trains through benches/adiabatic_channel_sequencer.spice, which also holds the supply, the load and the instants of each run.
- The cold run starts, and the warm run stops, 4.5 steps before a plateau +, where PL and NL are both high and no flip phase is. The stop so comes after a complete discharge staircase.
- The supply ramps in 1 µs. That is faster than we expect of the channel's supply, and the figures that a ramp moves come from coupling, which a slower ramp lessens. In runs composed as signoff composes them, outside it, at ff_low, −40 C, 1.98 V, 10 µs ramps gave a junction figure of 0.422 V against 0.514 V with 1 µs ramps, before the low-side change below.
- `make benches` writes build/bench/channel_stress_probes.spice from the three netlists, a `.save` for each of the 185 nets that the measurement reads. Without it ngspice also saved the models' 924 internal body nodes, and in the same runs with 10 µs ramps the deck wrote 244 MB, against 38 MB with the list.
- The hold time of the held figure is the 0.5 ns of the flip switch's stress row. The output dip counts an output as held while its low-side phase input is above half of VDD.
- The plan runs the stress bench at the drive bench's 24 points. The rows take the 12 at 1.98 V, where stress is highest, so the bench runs there only.
- benches/adiabatic_channel_stop_into_idle.sp stops the drive at the end of the second plateau +, with no short state, and records until 4.5 µs after the stop with VDD up. It is case 1 of issue 6 and finding R2 of the flip switch review. It is not a row. tests/test_channel_stress.py runs it at ff_low, −40 C, 1.98 V with the channel's stress measurement, and requires a held figure more than 0.3 V above the 1.98 V limit, the excursion that the review predicted, after the stop, and an output as far past a rail. The steady period before the stop reaches about 2.16 V on its own.
- In the sign-off run named under Results, the capacitors of the real channel sat at 3.1 mV at most when the cold start began, at ff_low, 125 C.
- tests/test_channel_stress.py also runs both decks on the ideal-switch stand-in of the drive tests and checks the sequencing. The cold run holds every phase low until VDD has settled and starts with empty capacitors, the warm run holds the short state at least 10 µs after a discharge staircase before any phase lets go, VDD falls only after every phase is low, and the stop into idle skips the short state.

## Results

`signoff run signoff/adiabatic_channel.toml` on the schematic gave the figures below, in a run on 6 cores of the tree of commit 2c87381, whose flip switch has the 1.0 µm XSLOW nfet that the design notes "Flip switch" describe under the handover. The run ends OPEN, because no row has an extracted figure yet. The figures before that change come from the run of commit 73f3674 and the CI run on a clean clone of commit 779fae1, which agreed.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| vflip_ratio | at least 0.60 | 0.6119 | sf_low, −40 C, 1.62 V |
| steady_state | at most 0.5% | 0.28% | ss_high, 125 C, 1.62 V |
| charge_steady_state | at most 0.5% | 0.29% | ss_high, 125 C, 1.62 V |
| charge_ratio | at most 0.45 | 0.434 | ff_low, 125 C, 1.98 V |
| yield, 40 samples | at least 0.95 | 1.0, every sample passes | ss_low |
| idle_leakage | at most 1 µA | 0.029 µA | tt, 27 C, 1.98 V |
| vflip_model_error | at most 10% | 5.5% | tt |
| charge_model_check | at most 10% | 16.8%, missed | tt |
| idle_op_check | at most 10% | 0.31% | tt, 27 C, 1.98 V |
| channel_stress | at most 1.98 V | 2.160 V, missed at all 12 points | ff_low, −40 C |
| channel_stress_peak | at most 1.98 V | 2.286 V, missed at all 12 points | ss_high, −40 C |
| junction_forward_bias | at most 0.3 V | 0.587 V, missed at all 12 points | sf_low, −40 C |
| output_dip | at most 0.2 V | 0.199 V | ff_low, 125 C |
| efficiency_vs_equation, stretch | at most 15% | 34.1 to 45.7%, missed | every point |
| no_nonoverlap_charge_ratio | at most 0.45 | 0.387 | ff_low, −40 C, 1.98 V |

- The stress rows are taken at 1.98 V only, at −40 and 125 C.
- vflip_ratio spans 0.6119 to 0.6416, and charge_ratio 0.380 to 0.434. The cold low-RC points are the weak end of Vflip, and the hot fast points the weak end of charge_ratio.
- The 40 samples at ss_low give vflip_ratio 0.6148 to 0.6173, charge_ratio 0.396 at most, and a pass margin of 2.46% at least, 2.63% on average with a standard deviation of 0.10%. Before the flip switch's change they gave 0.6077 to 0.6113 and a margin of 1.28% at least.
- idle_leakage reads 0.019 µA at 1.8 V. The area has no figure yet, because it needs the layout.
- The slower low-side turn-on of commit 73f3674 raised charge_ratio at ff_low, 125 C, 1.98 V from 0.430 to 0.436, charge_model_check from 16.0% to 17.6% and no_nonoverlap_charge_ratio from 0.387 to 0.389, lowered the largest charge_ratio of the samples from 0.414 to 0.398, and lowered the largest output dip from 0.232 to 0.198 V, against the CI run of commit 745bf7e and the stress runs before the change. The other drive figures of the table moved by less than their last digit.

### Stress

The worst figure at every point comes from one of four places.

- **Held outputs below VSS.** An output that its low side holds dips below VSS at each sharing step, most at the cold start's first discharge step and at the end of the discharge staircase, when the other low side turns on. The high-side pfet of that output has its gate at VDD, so it sees VDD plus the dip. When the stop sequence ends, the turn-off of both low sides takes the floating outputs about 0.17 V below VSS, where they stay for microseconds. That gives the held figure of 2.135 to 2.160 V, on XPH after the stop sequence at −40 C and on XNH at the cold start's first discharge step at 125 C. As long as the plan allows a dip of up to 0.2 V, the held row at a 1.98 V supply cannot be met.
- **DELAYED inside the non-overlap cells of PH and NH.** When a phase input falls in 0.1 ns, OUT_BAR and GATE_MID rise within about 50 ps and pull DELAYED, which is high and held only by a 1 µm inverter, up through the channel of XGATE_NB. It reaches about 2.2 V for some 40 ps, which sets the instantaneous figure at six of the 12 points. nonoverlap_cell has no stress row of its own.
- **XCASCODE of the flip switches of capacitor 1.** They turn off with CAP near 0.80 VDD and GATE near 3.24 V, and the stack pulls STACK_UPPER down before GATE has come down. XCASCODE holds up to 2.286 V for a moment, which sets the instantaneous figure at the other six points, the worst at ss_high, −40 C. With the 0.42 µm XSLOW nfet before the change it held 1.95 to 2.12 V, under DELAYED's figure.
- **XCHARGE of the flip switches.** Its source is on VDD and its well on BOOST_TOP. In the 1 µs power-up BOOST_TOP lags VDD by up to 0.59 V at −40 C until the pfet conducts, and at 125 C it falls up to 0.38 V below VDD when a switch turns off in the cold start's first charge staircase, 0.41 V before the flip switch's change. That sets the junction figure at every point. In the run of commit 73f3674, the stress measurement on the warm run's file alone gave 0.284 V at tt, 125 C, on XTRACK of a flip switch at the end of the power-down.

### Stop into idle

tests/test_channel_stress.py ran benches/adiabatic_channel_stop_into_idle.sp at ff_low, −40 C, 1.98 V in the `make test` run on the tree of commit 73f3674. After the stop OUTP rose to 2.396 V and OUTN fell to −0.228 V. XPL, with its gate and source at VSS, held 2.396 V, and the drain of XPH was forward-biased by 0.416 V. The bench so sees the overstress that case 1 of issue 6 predicted.

### Second calculation of charge_ratio

charge_model_check compares charge_ratio at tt with SPUD's supply-charge model for the drawn sizes. In the run named above the channel gives 139.9 pC a period in recycling mode and 364.3 pC in class-D at tt, 0.384. The model gives 118.8 and 361.4 pC, 0.329, so the row reads 16.8% and is unmet. Before the flip switch's change, in the run of commit 73f3674, recycling took 140.9 pC and the row read 17.6%. Before the low-side change, in the CI run of commit 745bf7e, class-D took 368.9 pC and the row read 16.0%. On that earlier netlist we split the supply in a probe copy of the netlist, with a 0 V source in front of the two high-side pfets, to see where the difference comes from.

| | recycling | class-D |
|---|---|---|
| whole supply | 140.7 pC | 368.9 pC |
| through PH and NH | 124.4 pC | 364.1 pC |
| drivers, non-overlap cells and flip switches | 16.3 pC | 4.8 pC |
| SPUD with the simulated Vflip of 0.625 | 124.8 pC | 361.4 pC |

- The model holds for the charge that reaches the load through the H-bridge, within 0.3% in recycling mode and 0.8% in class-D.
- The rest of the difference is the Vflip that the model assumes, 0.667 against 0.625, which is worth 6.0 pC, and the charge that the channel's own switching draws, which the model leaves out.
- SPUD needs that switching charge as an input before the row can be met.

### The no_nonoverlap fault

tests/faults/no_nonoverlap.patch takes the eight flip-phase non-overlap cells out of the template and connects each flip phase straight to its switch. The H-bridge phases keep their cells. Its row, no_nonoverlap_charge_ratio, is the locked charge_ratio limit at ff_low, −40 C, 1.98 V only. The clean channel reads 0.387 there and the patched one 0.539 in the run named above, and signoff's fault check passed. tests/test_faults.py checks that the patch still applies to the template and leaves only the four bridge cells.

## Deck time

We ran one drive deck at ss_low, −40 C, 1.62 V on one thread. The extracted versions put the cells' extracted netlists from `signoff extract` into the channel's schematic in place of their schematics. They were run on an earlier state of this netlist, with 0.15 µm pfets and a truncation tolerance of 1, on a machine shared with other simulations.

| version | processor time | figures |
|---|---|---|
| schematic, a later netlist with the 0.42 µm XSLOW nfet, tolerance 2, machine otherwise idle | 34 s | vflip_ratio 0.6096, charge_ratio 0.3895, the figures of its sign-off run |
| schematic, earlier netlist, tolerance 1 | 64 s | vflip_ratio 0.6089, charge_ratio 0.3810 |
| flip_switch with resistance, nonoverlap_cell capacitance only | 500 s | vflip_ratio 0.5961, charge_ratio 0.3972, vflip drift 0.53% |
| both cells with resistance | 588 s | vflip_ratio 0.5960, charge_ratio 0.3975 |
| both cells capacitance only | 135 s | vflip_ratio 0.5925, charge_ratio 0.3987, vflip drift 0.61% |

- The sign-off run of commit 2c87381, with the 1.0 µm XSLOW nfet, reads vflip_ratio 0.6157 and charge_ratio 0.3851 at this point on the schematic. We did not rerun the extracted versions with it.
- The extracted cells take Vflip under the 0.60 limit and the drift over 0.5% at this point. The layout issue has to win that back, with wider switches or shorter wiring inside the flip switch.
- Without the tight tolerance the capacitance-only deck took 70 s, but it moved the class-D charge by 2% and charge_ratio by 0.010, so we did not take it.

## Open points

- In class-D mode the two sides of a pair do not turn on together at every corner, and the floating load drags an output past a rail. With the 20 µm pull-up it reached 0.68 V below VSS at sf_low, −40 C, 1.62 V and 0.46 V above VDD at fs_low, 125 C, 1.98 V. The 8 µm pull-up took it to 1.04 and 1.05 V above VDD at those two points, as the section on choices says, and we did not probe the other 22 again. The stress bench runs recycling mode only, so no row sees it, and it stands on the pending list.
- channel_stress, channel_stress_peak and junction_forward_bias are unmet on the schematic at all 12 points, for the three causes under Results. We made no attempt at them in this issue. A dummy switch against the low sides' turn-off charge, a stronger restore inverter in nonoverlap_cell and a well for XCHARGE that follows the higher of VDD and BOOST_TOP are the ways in that we see, and the held row cannot be met while a held output may dip at all.
- output_dip reads 0.199 V at ff_low, 125 C, 1.98 V against its 0.2 V limit. The stress figures are printed to the millivolt, the solver's resolution, so that margin is about one printed step.
- The stress decks save the nets that `spud bench` lists from the schematic netlists. An extracted channel with other inner nets will fail its stress measurement until the list comes from the netlist that the run simulates.
- The pre-charge factor of 0.925 fits this channel. A channel much nearer the ideal staircase starts further off, and the ideal-switch stand-in of the tests drifts 0.58% in three periods for that reason.
- The flip switch's handover row shows no overlap at the levels of the handovers between capacitors 3 and 2, each switch with 10 mV across. The channel's own bias, the levels of a cold start, and the handovers with capacitor 4's nfet and the H-bridge have no bench of their own and stand on the pending list.
