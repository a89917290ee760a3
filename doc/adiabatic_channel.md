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
| PH, NH | pfet_01v8, 600 µm in 60 fingers, L = 0.18 µm | one inverter, n 7 µm, p 40 µm |
| PL, NL | nfet_01v8, 200 µm in 20 fingers | two inverters, n 2 and 10 µm, p 4 and 7 µm |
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
- **Low-side turn-on.** We took this one with runs of the stress and drive decks. When PL turns on at the end of the discharge staircase, it takes OUTP from the level of capacitor 4 to VSS, and the current of that last step flows through CP and NL, which holds OUTN. With equal low sides the held output then dips by about a third of that level, 0.232 V at ff_low, 125 C, 1.98 V with a 20 µm pull-up in the low-side driver. A weaker pull-up turns the low side on more slowly and spreads the step. In runs of the stress and drive decks at that point, composed as signoff composes them, a pull-up of 4, 8, 12 and 20 µm gave a dip of 0.193, 0.198, 0.215 and 0.232 V and a charge_ratio of 0.453, 0.436, 0.431 and 0.430. Class-D mode draws less charge with the slower low side, 411 pC a period at 4 µm against 433 pC at 20 µm, which raises the ratio. The driver then took an 8 µm pull-up, and 7 µm since the section "Margins before layout". The slower low side also let class-D mode take an output much further past VDD, PH lifting its output, and through CP the other output that sat at VDD, before NL pulled that one down, as the waveforms of the section "Margins before layout" show. Probes of the drive deck with the extreme values of each output over the last class-D period, composed like the runs above, gave 1.04 V above VDD at sf_low, −40 C, 1.62 V and 1.05 V above VDD at fs_low, 125 C, 1.98 V with the 8 µm pull-up, against 0.09 V and 0.46 V with 20 µm. The section "Margins before layout" gives the row that now covers it and the matched drivers.
- **Non-overlap cell output.** The drive pfet of each nonoverlap_cell holds OUT low while its phase is low, and at 0.15 µm it leaked 1.5 µA per cell at the same point. It is now 0.18 µm long, and charge_ratio there reads 0.430. nonoverlap_cell still ends SIGNOFF PASS (its rising delay now spans 1.692 to 3.337 ns, its hot derated delay is 1.380 ns at least, and its area is 210.9 µm²).

## Margins before layout

Before this change the channel met vflip_ratio by 0.012 and charge_ratio by 0.016 on the schematic, and with the extracted cells put into it by 0.002 each. Hot leakage and the flip switches' charge per use set much of both figures, and a race between the two sides of the H-bridge set the class-D charge, the denominator of charge_ratio. We changed the flip switch, as the design notes "Flip switch" describe in the section "Hot leakage and charge per use", and the H-bridge's drivers.

The channel figures below come from two runs of `signoff run signoff/adiabatic_channel.toml` on the schematic. The run before is the new benches on the circuit of commit ea2afa4, on a copy of the tree whose netlists and benches equal those of commit 675eb64. The run after is the clean clone of commit f593751 that the section "Results" names.

### Hot leakage

- The idle current at ff_low, 125 C, 1.98 V fell from 20.60 to 3.01 µA. The project row idle_leakage_hot holds it to 5 µA. The specification's idle row stays at tt, 27 C, where it fell from 0.029 to 0.0062 µA at 1.98 V.
- That current flows in both modes, and charge_ratio at ff_low, 125 C, 1.98 V fell from 0.4339 to 0.3982, with the drivers below.

### Charge per use

- The worst vflip_ratio rose from 0.6119 to 0.6171, both at sf_low, −40 C, 1.62 V, short of the aim of 0.625. The notes "Vflip margin, first attempt" to "Vflip margin, third attempt" record three attempts at more.
- With the extracted cells put into the schematic, the drive deck reads as below. We extracted flip_switch and nonoverlap_cell with `signoff extract` on a copy of the flip switch's configuration with `parasitics = "c"`, merged their fingers with `python3 -m spud.extraction`, put them into the schematic channel and ran the drive deck outside signoff, composed as signoff composes it. Before is the tree of commit ea2afa4 and after the tree of commit f593751.

| figure | ss_low, −40 C, 1.62 V, before | after | ff_low, 125 C, 1.98 V, before | after |
|---|---|---|---|---|
| vflip_ratio | 0.6019 | 0.6106 | 0.6095 | 0.6179 |
| charge_ratio | 0.4014 | 0.3924 | 0.4490 | 0.4128 |
| vflip_drift_pct | 0.42% | 0.24% | 0.27% | 0.11% |
| charge_drift_pct | 0.32% | 0.20% | 0.15% | 0.06% |

Both rows now meet the specification at those two points with the extracted cells, by 0.011 and 0.037.

### The class-D race

When PH and NL turn on, CP still holds −VDD between the outputs and both devices start in saturation. The same current flows through both, and the side that can carry more takes its output to its rail, which pushes the other output past the other rail until a drain junction or an off switch clamps it. Before this change the high side's driver pulled PH's gate down through a 20 µm nfet, much sooner than the low side's slow pull-up raised NL's, and the floating output went 0.79 to 1.18 V past VDD.

We slowed the high side's turn-on to match the low side's. Each row of the table is the drive deck at the 24 points, in runs of a configuration outside the project's that holds only the drive rows, with the flip switch of this change.

| high-side driver nfet | low-side pull-up | excursion over the 24 points | worst point |
|---|---|---|---|
| 20 µm | 8 µm | 0.790 to 1.179 V | ss_low, −40 C, 1.98 V |
| 10 µm | 8 µm | 0.251 to 0.779 V | ss_low, −40 C, 1.62 V |
| 9 µm | 8 µm | 0.165 to 0.671 V | ss_low, −40 C, 1.62 V |
| 8 µm | 8 µm | 0.162 to 0.594 V | ss_high, 125 C, 1.98 V |
| 8 µm, 700 µm high side | 8 µm | 0.187 to 0.661 V | ss_high, 125 C, 1.98 V |
| 8 µm | 7 µm | 0.166 to 0.737 V | sf_low, −40 C, 1.62 V |
| 7 µm | 7 µm | 0.163 to 0.587 V | sf_low, −40 C, 1.62 V |

- The channel takes 7 µm for both. The low side's 7 µm pull-up also keeps output_dip under its limit. The flip switch of this change lifts the staircase, and with the 8 µm pull-up the recycling run read a dip of 0.203 V at ff_low, 125 C, 1.98 V, in a stress deck run outside signoff on a run file of the working tree. With 7 µm the sign-off reads 0.198 V there.
- No width brings the excursion under the 0.3 V of classd_excursion. The pfet's saturation current falls against the nfet's from hot to cold and from 1.98 to 1.62 V, by more than the row allows between the two sides, and slower gates make it worse. The notes "Class-D excursion, first attempt" to "Class-D excursion, third attempt" record three attempts, and the row stands on the pending list as out of reach with 0.587 V, held by a goal at 0.589 V.
- Even with both sides matched, both outputs rise by about 0.2 V in the 2 ns dead time after each diagonal lets go, because the gate edges of the devices turning off couple into them, and the higher output sits that far above VDD. That alone gives 0.16 to 0.2 V at the points where the sides are best matched.

Over 20 mismatch samples at fs_low, 125 C, 1.98 V, in runs of a configuration outside the project's with that one point, on the tree of commit ea2afa4 and on the working tree of commit f593751:

| figure | before | after |
|---|---|---|
| class-D charge | 386.0 to 413.6 pC, mean 404.7, σ 6.4 | 395.0 to 408.9 pC, mean 403.3, σ 4.2 |
| recycling charge | 167.06 to 167.67 pC | 159.57 to 159.90 pC |
| charge_ratio | 0.405 to 0.434 | 0.391 to 0.404 |
| class-D excursion | not measured | 0.51 to 1.24 V |

- The spread of the class-D charge halved, but mismatch between the two sides still lets one of them lead. Nominal at that point the excursion reads 0.499 V, and 1.24 V in one sample.
- The class-D charge falls as the excursion grows, from 408.9 pC at 0.51 V to 395.0 pC at 1.24 V, because the clamped output returns charge to VDD.

### Class-D mode in the stress bench

The stress bench now runs class-D mode too, and it sets much of the three unmet stress rows. The held figure comes from the class-D run at all 12 points, where capacitor 4's nfet switch or an off low side holds the dead time's float above VDD. The instantaneous figure comes from it at eight points, and the junction figure at four hot points, where an output is pushed below VSS.

| row | before, recycling runs | before, with class-D | after, recycling runs | after, with class-D |
|---|---|---|---|---|
| channel_stress | 2.135 to 2.160 V | 2.161 to 2.204 V | 2.134 to 2.159 V | 2.162 to 2.200 V |
| channel_stress_peak | 2.182 to 2.263 V | 2.906 to 3.159 V | 2.181 to 2.298 V | 2.230 to 2.522 V |
| junction_forward_bias | 0.340 to 0.587 V | 0.926 to 1.179 V | 0.365 to 0.583 V | 0.389 to 0.583 V |
| output_dip | 0.153 to 0.200 V | 0.153 to 0.200 V | 0.149 to 0.198 V | 0.149 to 0.198 V |

The recycling figures come from the stress measurement on the runs' stress_start.raw and stress_stop.raw alone, outside signoff. The lighter boost domain of the flip switch raised the recycling peak across XCASCODE of capacitor 1's switch at ss_high, −40 C, 1.98 V from 2.263 to 2.298 V, and the pending row planned:bench:flip_switch_high_cap_turn_off holds the cell bench's gap there.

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
- Over the same two periods the deck takes the highest and lowest value of each output, for the class-D excursion.

### Figures

The deck writes drive.txt in its run folder, and `python3 -m spud.drive` turns it into the figures. The post script fails on a missing, repeated, garbled, non-finite or non-positive value, on a missing limits row, and when either output ends its staircase under a tenth of VDD.

| figure | what it is |
|---|---|
| vflip_ratio | output at the fall of the S1 phase input that ends its rising staircase, over VDD, the worse of OUTP and OUTN in the last period |
| vflip_drift_pct | magnitude of the change of each output's Vflip between the last two periods, over the last, the worse output |
| charge_drift_pct | the same for the supply charge of a period, the worse mode |
| charge_ratio | recycling supply charge of the last period over the class-D one |
| classd_charge_pc | class-D supply charge of the last period |
| classd_excursion_v | furthest that either output passes VDD or VSS in the two measured class-D periods, negative when both stay inside the rails |
| vflip_model_error_pct | magnitude of vflip_ratio against the charge balance of the drawn capacitors on CP, over the balance |
| charge_model_error_pct | magnitude of charge_ratio against SPUD's supply-charge model for the drawn sizes, over the model |
| efficiency_error_pct | magnitude of the recycling efficiency into R against the published expression at the simulated Vflip, over the expression |
| pass | 1 when vflip_ratio and charge_ratio both meet the locked limits, which it reads from the limits file |
| pass_margin | the smaller relative margin of those two, negative when one fails |

### Solver

The deck uses KLU, `tran 2n` and `uic`, and ngspice's device bypass, which lets a device whose terminals have not moved keep its last evaluation. The class-D run takes a truncation tolerance of 2. At 3 one class-D period at tt, 125 C, 1.98 V read 0.9% low in a six-period run, and 1 took 40% longer. At ss_low, −40 C, 1.62 V no figure moved by more than 0.1% between 1 and 2. The recycling run takes 3, which the control section sets before its run. The section "Deck time" below gives what bypass and the recycling tolerance cost in figures and save in time.

## Idle bench

benches/adiabatic_channel_idle.sp holds all twelve phase inputs at VSS with the outputs on the BVD load at rest. It starts from rest with `uic`, so the supply steps to VDD at 0 s, and takes the mean VDD current from 10 to 20 µs as that window's charge over its length. It also solves the operating point of the same netlist, with ngspice's transient fallback for the operating point turned off, and prints the difference as op_error_pct for the project row idle_op_check.

- The deck integrates with Gear. With the trapezoidal rule the supply current after the step swung by ±0.11 µA from step to step around its 0.02 µA mean.
- The window is an integral and not `meas avg`, which read a sloping stand-in current 0.24% off where 10 µs fell between two time points, in a stand-in run of the tests.
- When Newton, gmin and source stepping all fail, ngspice takes the operating point from a transient from rest by default. A stand-in with an inductor across the supply then read 18.5 µA with no error, so the deck turns that fallback off.
- In runs of the deck composed as the tests compose it, the channel's current was within 0.1% of the window mean 0.13 µs after the supply step at 1.8 V. The outputs float, at 0.65 V in the transient and 1.07 V at the operating point, and the supply current hardly depends on where.
- tests/test_idle.py checks the deck on nine stand-ins, among them a resistor worked by hand, cases just inside and just past the 1 µA limit, a transient above and below the operating point, an op_error_pct of 9.90% and 10.09% against the 10% of idle_op_check, a missing subcircuit and an operating point that fails.

## Stress bench

benches/adiabatic_channel_stress.sp runs the channel through the cases below and saves every net that a device of the channel touches. `python3 -m spud.stress` reads the saved nets with the three netlists of the run and prints the worst device voltages over the three runs. The bench probes nets inside the channel, so no layout fault may rely on it.

| run | what it does | recorded |
|---|---|---|
| cold | VDD ramps from 0 V in 1 µs with every phase low, the channel idles for 2 µs, and the drive starts with the capacitors at 0 V and the load at rest for two periods | all of it |
| warm | the drive starts pre-charged with the load in its steady state as in the drive bench, runs two periods, then the short state holds for 10 µs, every phase goes low, and 2 µs later VDD falls to 0 V in 1 µs | from the second period, which is steady |
| class-D | the H-bridge runs class-D mode as in the drive bench, with every flip phase low, CP at −VDD and the load in SPUD's class-D state | four H-bridge edges, from 10 ns before the first NH rise |

- benches/adiabatic_channel_phases.spice holds the phase trains and the pre-charge of the drive bench, and both decks use it. The stress decks gate the trains through benches/adiabatic_channel_sequencer.spice, which also holds the supply, the load and the instants of each run.
- The cold run starts, and the warm run stops, 4.5 steps before a plateau +, where PL and NL are both high and no flip phase is. The stop so comes after a complete discharge staircase.
- The supply ramps in 1 µs. That is faster than we expect of the channel's supply, and the figures that a ramp moves come from coupling, which a slower ramp lessens. In runs composed as signoff composes them, outside it, at ff_low, −40 C, 1.98 V, 10 µs ramps gave a junction figure of 0.422 V against 0.514 V with 1 µs ramps, before the low-side change below.
- `make benches` writes build/bench/channel_stress_probes.spice from the three netlists, a `.save` for each of the 185 nets that the measurement reads. Without it ngspice also saved the models' 924 internal body nodes, and in the same runs with 10 µs ramps the deck wrote 244 MB, against 38 MB with the list.
- The hold time of the held figure is the 0.5 ns of the flip switch's stress row. The output dip counts an output as held while its low-side phase input is above half of VDD.
- All three runs use KLU, a truncation tolerance of 2, device bypass and `tran 2n`, set in the sequencer file.
- The plan runs the stress bench at the drive bench's 24 points. The rows take the 12 at 1.98 V, where stress is highest, so the bench runs there only.
- benches/adiabatic_channel_stop_into_idle.sp stops the drive at the end of the second plateau +, with no short state, and records until 4.5 µs after the stop with VDD up. It is case 1 of issue 6 and finding R2 of the flip switch review. It is not a row. tests/test_channel_stress.py runs it at ff_low, −40 C, 1.98 V with the channel's stress measurement, and requires a held figure more than 0.3 V above the 1.98 V limit, the excursion that the review predicted, after the stop, and an output as far past a rail. The steady period before the stop reaches about 2.16 V on its own.
- In the sign-off run named under Results, the capacitors of the real channel sat at 3.1 mV at most when the cold start began, at ff_low, 125 C.
- tests/test_channel_stress.py also runs both decks on the ideal-switch stand-in of the drive tests and checks the sequencing. The cold run holds every phase low until VDD has settled and starts with empty capacitors, the warm run holds the short state at least 10 µs after a discharge staircase before any phase lets go, VDD falls only after every phase is low, and the stop into idle skips the short state.

## Results

`signoff run signoff/adiabatic_channel.toml` on the schematic gave the figures below, in a run on 5 cores of a clean clone of commit f593751. The run ends OPEN, because no row has an extracted figure yet. The column before is the run of the new benches on the circuit of commit ea2afa4 that the section "Margins before layout" names. The section "Deck time" compares the run of commit d420442 with that of commit 61b355c.

| row | limit | before | after | where, after |
|---|---|---|---|---|
| vflip_ratio | at least 0.60 | 0.6119 | 0.6171 | sf_low, −40 C, 1.62 V |
| steady_state | at most 0.5% | 0.28% | 0.40% | ss_high, 125 C, 1.98 V |
| charge_steady_state | at most 0.5% | 0.30% | 0.40% | ss_high, 125 C, 1.62 V |
| charge_ratio | at most 0.45 | 0.434 | 0.398 | ff_low, 125 C, 1.98 V |
| yield, 40 samples | at least 0.95 | 1.0 | 1.0, every sample passes | ss_low |
| idle_leakage | at most 1 µA | 0.029 µA | 0.0062 µA | tt, 27 C, 1.98 V |
| vflip_model_error | at most 10% | 5.5% | 4.8% | tt |
| charge_model_check | at most 10% | 16.8%, missed | 14.7%, missed | tt |
| idle_op_check | at most 10% | 0.31% | 1.47% | tt, 27 C, 1.98 V |
| idle_leakage_hot, project | at most 5 µA | 20.60 µA, missed | 3.01 µA | ff_low, 125 C, 1.98 V |
| classd_excursion, project | at most 0.3 V | 1.179 V, missed | 0.587 V, missed, out of reach | sf_low, −40 C, 1.62 V |
| channel_stress | at most 1.98 V | 2.204 V, missed | 2.200 V, missed at all 12 points | ff_low, −40 C |
| channel_stress_peak | at most 1.98 V | 3.159 V, missed | 2.522 V, missed at all 12 points | ss_high, 125 C |
| junction_forward_bias | at most 0.3 V | 1.179 V, missed | 0.583 V, missed at all 12 points | sf_low, −40 C |
| output_dip | at most 0.2 V | 0.200 V | 0.198 V | ff_low, 125 C |
| efficiency_vs_equation, stretch | at most 15% | 34.2 to 45.7%, missed | 34.2 to 39.0%, missed | every point |
| no_nonoverlap_charge_ratio | at most 0.45 | 0.387 | 0.381 | ff_low, −40 C, 1.98 V |

- The stress rows are taken at 1.98 V only, at −40 and 125 C. Both runs hold class-D mode in the stress bench, so the column before differs from the earlier runs without it, which the section "Margins before layout" gives.
- vflip_ratio spans 0.6171 to 0.6464, and charge_ratio 0.373 to 0.398. The cold low-RC points are the weak end of Vflip, and the hot fast points the weak end of charge_ratio. We aimed at 0.625 and 0.41, and reached the second.
- The 40 samples at ss_low give vflip_ratio 0.6195 to 0.6215, charge_ratio 0.384 at most, and a pass margin of 3.25% at least, 3.39% on average with a standard deviation of 0.08%. Before they gave 0.6147 to 0.6172 and 2.45% at least.
- The steady-state rows rose because the staircase of the new flip switch lies nearer SPUD's ideal levels, and the deck pre-charges to 0.925 of those, as the pending row planned:bench:drive_precharge_levels says.
- idle_leakage reads 0.0043 µA at 1.8 V. The area has no figure yet, because it needs the layout.
- The no_nonoverlap fault still fails its row, with 0.536.

### Stress

The worst figure at every point comes from one of five places.

- **Class-D mode.** In the dead time after each diagonal lets go, the gate edges of the devices turning off lift both floating outputs by about 0.2 V, and capacitor 4's nfet switch or an off low side holds the higher output above VDD for the 2 ns. That gives the held figure of 2.162 to 2.200 V at every point. When the next diagonal turns on, the output of the weaker side is pushed past its rail, as the section "Margins before layout" explains, which sets the instantaneous figure at eight points, up to 2.522 V at ss_high, 125 C, and the junction figure at ff_low, fs_low, ss_high and tt at 125 C.
- **Held outputs below VSS.** An output that its low side holds dips below VSS at each sharing step, most at the cold start's first discharge step and at the end of the discharge staircase, when the other low side turns on. The high-side pfet of that output has its gate at VDD, so it sees VDD plus the dip. When the stop sequence ends, the turn-off of both low sides takes the floating outputs about 0.17 V below VSS, where they stay for microseconds. In the recycling runs alone that gives a held figure of 2.134 to 2.159 V. With the row's limit equal to the 1.98 V supply, any dip puts that pfet over it, and the plan allows a dip of up to 0.2 V.
- **DELAYED inside the non-overlap cells of PH and NH.** When a phase input falls in 0.1 ns, OUT_BAR and GATE_MID rise within about 50 ps and pull DELAYED, which is high and held only by a 1 µm inverter, up through the channel of XGATE_NB. It reaches about 2.2 V for some 40 ps, across XRESTORE_P, which sets the instantaneous figure at sf_low, −40 C. nonoverlap_cell has no stress row of its own.
- **XCASCODE of the flip switches of capacitor 1.** They turn off with CAP near 0.80 VDD and GATE near 3.24 V, and the stack pulls STACK_UPPER down before GATE has come down. In the recycling runs XCASCODE holds up to 2.298 V for a moment, at ss_high, −40 C, which sets the instantaneous figure at ss_low, ss_high and tt at −40 C. It read 2.263 V before the flip switch's lighter boost domain, and 2.286 V before the decks took device bypass.
- **XCHARGE of the flip switches.** Its source is on VDD and its well on BOOST_TOP. In the 1 µs power-up BOOST_TOP lags VDD by up to 0.58 V at −40 C until the pfet conducts, and at 125 C it falls up to 0.40 V below VDD when a switch turns off in the cold start's first charge staircase. That sets the junction figure at the other eight points.

### Stop into idle

tests/test_channel_stress.py ran benches/adiabatic_channel_stop_into_idle.sp at ff_low, −40 C, 1.98 V in the `make test` run on the tree of commit 73f3674. After the stop OUTP rose to 2.396 V and OUTN fell to −0.228 V. XPL, with its gate and source at VSS, held 2.396 V, and the drain of XPH was forward-biased by 0.416 V. The bench so sees the overstress that case 1 of issue 6 predicted.

### Second calculation of charge_ratio

charge_model_check compares charge_ratio at tt with SPUD's supply-charge model for the drawn sizes. In the run named above the channel gives 138.9 pC a period in recycling mode and 368.6 pC in class-D at tt, 0.377. The model gives 118.8 and 361.4 pC, 0.329, so the row reads 14.7% and is unmet. Before the changes of the section "Margins before layout" it gave 139.9 and 364.4 pC and 16.8%. Before the flip switch's 1.0 µm XSLOW nfet, in the run of commit 73f3674, recycling took 140.9 pC and the row read 17.6%. Before the low-side change, in the CI run of commit 745bf7e, class-D took 368.9 pC and the row read 16.0%. On that earlier netlist we split the supply in a probe copy of the netlist, with a 0 V source in front of the two high-side pfets, to see where the difference comes from.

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

tests/faults/no_nonoverlap.patch takes the eight flip-phase non-overlap cells out of the template and connects each flip phase straight to its switch. The H-bridge phases keep their cells. Its row, no_nonoverlap_charge_ratio, is the locked charge_ratio limit at ff_low, −40 C, 1.98 V only. The clean channel reads 0.381 there and the patched one 0.536 in the run named above, and signoff's fault check passed. tests/test_faults.py checks that the patch still applies to the template and leaves only the four bridge cells.

### The long_off_pfets fault

tests/faults/long_off_pfets.patch gives the flip switch's four long-off pfets the 0.15 µm of its other devices again. Its row is idle_leakage_hot, whose one point runs one idle deck. In a run of signoff's fault check on a clean clone of commit f593751 with the fault's entry and patch added, the patched channel read 21.98 µA at ff_low, 125 C, 1.98 V against the row's 5 µA, and the run after reads 3.01 µA. tests/test_faults.py checks that the patch changes those four devices and no other.

## Deck time

Once the channel is drawn, every deck of its sign-off runs on the extraction: 66 drive decks (the 24 points, the 40 samples, tt for the model rows and the fault's point), 12 stress decks and 3 idle decks. The plan gives them 40 of CI's 60 minutes on 2 cores. That allows 45 processor seconds for a drive deck and 100 s for a stress deck, measured with the extracted flip_switch and nonoverlap_cell put into the channel with capacitance only, at ss_low, −40 C, 1.62 V on one thread.

### How we measured

- We took the run folders of two runs of `signoff run signoff/adiabatic_channel.toml` on clean clones, of commit 61b355c for the old decks and of commit d420442 for the new ones, and ran each run file again with ngspice on one core. The processor time is the user plus system time of the ngspice process.
- The old and the new version of a deck ran side by side on cores 0 and 1, so that both saw the same machine. The other six cores were idle, but for the pair of stress decks with resistance, which shared the machine with up to six other simulations.
- For the extracted cells we replaced the flip_switch and nonoverlap_cell subcircuits in the run folder's cells.spice by their extractions. `signoff extract` wrote them in a copy of the cells' configurations with `parasitics = "c"`, or with the flip switch's own `"rc"` for the resistance runs, where nonoverlap_cell kept capacitance only. The old decks took Magic's netlists as they are and the new ones the same netlists merged by `python3 -m spud.extraction`.
- The stress rows run at 1.98 V only. The stress deck at 1.62 V is the 1.98 V run file of the same point with the supply parameter changed.

### What changed

| lever | taken | what it does |
|---|---|---|
| device bypass | yes, both decks | `.option bypass=1`. A device whose terminals have not moved since its last evaluation keeps it, which most of the channel's devices do on most steps. |
| recycling tolerance | yes, drive deck | The recycling run takes a truncation tolerance of 3 and class-D keeps 2. `option trtol` in the control section sets each before its run. Between the sign-off runs of a5cfa21 and d420442 it moved vflip_ratio and charge_ratio by less than 0.001 and the drift figures by up to 0.11 percentage points. |
| merged fingers | yes, for extracted netlists | `python3 -m spud.extraction` joins the fingers that Magic extracts one by one into one instance with `m`, when they share gate, bulk, model, size and both diffusion nets. The extracted flip_switch goes from 64 devices to 30 and nonoverlap_cell from 15 to 12, the counts of their schematics. |
| larger step ceiling | no | see below |
| fewer periods | no | see below |
| other solver options | no | see below |
| fewer, wider fingers | no | merged fingers reach the schematic's instance count without a new layout of either cell |

The merge is exact for a capacitance-only extraction. ngspice multiplies an instance with `m` exactly, and each side of the merged instance takes the mean diffusion area and perimeter of its fingers on that net, which gives the same junction charge in sum. tests/test_extraction.py simulates four fingers and two MiM units against their merge and requires the same drain current, gate charge and capacitor charge within 1e-5. `nf` would not do. Written as one instance with `nf=24`, the main switch's 24 fingers drew 19% more current at a gate of 0.81 V than the 24 fingers at ss, −40 C, and 14% more at tt, 27 C, and 0.5% less at full gate drive, in a deck outside the tests. The kit's models see another device when the fingers are counted by `nf`. The schematics count them that way, so they carry that difference from the layout too. We have not looked into it further.

`signoff run` on a copy of the flip switch's configuration with `parasitics = "c"` and `extracted` set to the merged netlist passed lvs and pex, so signoff takes the merged netlist as the project's own extraction.

### Times

| deck | netlist | old deck | new deck |
|---|---|---|---|
| drive, ss_low, −40 C, 1.62 V | schematic | 33.4 s | 26.4 s |
| drive, tt, 27 C, 1.8 V | schematic | 34.7 s | 25.6 s |
| drive, sample 18 at ss_low | schematic | 33.5 s | 25.3 s |
| stress, ss_high, −40 C, 1.98 V | schematic | 57.5 s | 41.8 s |
| stress, ss_low, −40 C, 1.98 V | schematic | 54.2 s | 38.7 s |
| drive, ss_low, −40 C, 1.62 V | extracted cells, capacitance | 53.7 s, Magic's netlists | 25.7 s, merged |
| drive, ff_low, 125 C, 1.98 V | extracted cells, capacitance | 67.0 s, Magic's netlists | 26.7 s, merged |
| stress, ss_low, −40 C, 1.62 V | extracted cells, capacitance | 76.6 s, Magic's netlists | 38.9 s, merged |
| stress, ss_low, −40 C, 1.98 V | extracted cells, capacitance | 86.7 s, Magic's netlists | 42.2 s, merged |
| drive, ss_low, −40 C, 1.62 V | flip switch with resistance | 311.1 s | 265.4 s |
| stress, ss_low, −40 C, 1.62 V | flip switch with resistance | 303.2 s | 271.7 s |

- With the extracted cells the drive deck takes 26.7 s at most of the two points, against the budget of 45 s, and the stress deck 42.2 s against 100 s.
- Bypass takes 11 to 16% off a schematic drive deck and 28 to 32% off a stress deck, in pairs of the runs of 61b355c and a5cfa21 that shared the machine with six other simulations. The recycling tolerance takes a further 3 to 11% off the drive deck, in pairs of runs with and without it.
- Merging takes about 30% off the extracted drive deck on its own, in runs that shared the machine, and with bypass the extracted cells cost no more than the schematic.
- Fingers cannot be merged in a resistance extraction, where each finger has nets of its own. Bypass alone saved nothing on the drive deck with the flip switch's resistance, 364.5 s with it against 363.1 s without in a pair of runs that shared the machine, so the saving in the table comes from the recycling tolerance. The plan extracts the channel with capacitance only.

### The class-D stress run

The class-D run of the stress bench came with the section "Margins before layout". We ran pairs of decks from the run folders of the sign-off of commit f593751, side by side on cores 0 and 1 as above, each deck once with the class-D run and once with it cut from the control section. In these pairs the schematic drive deck at ss_low, −40 C, 1.62 V took 36.8 s for the circuit of commit ea2afa4, against 26.4 s in the table above, so only the pairs compare.

| deck | without the class-D run | with it |
|---|---|---|
| stress, ss_low, −40 C, 1.98 V, schematic | 46.3 s | 52.5 s |
| stress, ss_low, −40 C, 1.62 V, extracted cells with capacitance, merged | 45.6 s | 51.0 s |

- The class-D run adds 12 to 13% to a stress deck. With the extracted cells the stress deck at 1.98 V took 55.8 s, beside the schematic's 50.0 s, against the budget of 100 s.
- The drive deck with the extracted cells of commit f593751 took 34.5 s at ss_low, −40 C, 1.62 V, and the deck of commit ea2afa4 with its own extracted cells the same, against the budget of 45 s. On the schematic the drive deck of commit f593751 took 31.8 s there, against the 36.8 s of the circuit of commit ea2afa4 in the same pair.

### Figures before and after

On the schematic we compared every figure that the two sign-off runs printed, at every point and sample, from the post script's output in each run folder and from spec/values.csv. The run of d420442 ended SIGNOFF OPEN like that of 61b355c, and the no_nonoverlap fault still failed its row, with 0.5399 against 0.45.

| figure | largest change | where |
|---|---|---|
| vflip_ratio | 0.00026 | ss_high, 125 C, 1.98 V, 0.64079 to 0.64106 |
| charge_ratio | 0.0010 | sample 12, 0.38678 to 0.38778, and 0.0009 at ss_high, 125 C, 1.98 V among the points |
| pass_margin | 0.98% | sf_low, −40 C, 1.98 V |
| vflip_model_error_pct | 1.0%, 0.04 percentage points | ss_high, 125 C, 1.98 V |
| charge_model_error_pct | 1.7%, 0.30 percentage points, beyond 1% at 7 of 65 decks | sample 12 |
| efficiency figures | 0.27% | sample 17 |
| vflip_drift_pct | 0.015 percentage points | ss_high, −40 C, 1.98 V |
| charge_drift_pct | 0.139 percentage points | ss_low, 125 C, 1.62 V, 0.012 to 0.151% |
| stress_max_v | 1 mV | fs_low and sf_low, 125 C |
| stress_peak_v | 23 mV, 1.0% | ss_high, −40 C, 2.286 to 2.263 V |
| stress_junction_forward_v | 4 mV, 1.1% | tt, 125 C, 0.360 to 0.356 V |
| stress_output_dip_v | 2 mV, 1.2% | tt, −40 C, 0.165 to 0.167 V |
| idle figures | none | |

- vflip_ratio and charge_ratio stay within 0.002 everywhere.
- The two drift figures are differences of two nearly equal figures, so we give their changes in percentage points. They are beyond 1% relative at 45 and 65 of 65 decks. Against a run at ss_low, −40 C, 1.62 V with a tolerance of 1 and a relative tolerance of 2e-4, the old deck read charge drift 0.151% and the new one 0.103%, where the tight run read 0.106%. The worst drifts moved from 0.277 to 0.275% and from 0.286% at ss_high, 125 C, 1.62 V to 0.297% at ss_high, 125 C, 1.98 V, against the rows' 0.5%.
- The two model errors are beyond 1% relative at 8 decks, by 0.30 percentage points at most. charge_model_check, the row that reads one of them, moved from 16.829 to 16.826% at tt.
- The stress figures are printed to the millivolt, so 1 to 4 mV of junction and dip figures of 0.16 to 0.36 V are just beyond 1%. The peak is the top of a spike tens of picoseconds wide, and bypass moved it by 23 mV at ss_high, −40 C and 13 mV at ss_low, −40 C. output_dip now reads 0.200 V at ff_low, 125 C, 1.98 V, its limit, where it read 0.199 V.
- The worst figure of each row kept its point, but for charge_steady_state.

With the extracted cells we compared the two points of the table above.

| figure | ss_low, −40 C, 1.62 V, old to new | ff_low, 125 C, 1.98 V, old to new |
|---|---|---|
| vflip_ratio | 0.60207 to 0.60197 | 0.60943 to 0.60950 |
| charge_ratio | 0.40098 to 0.40113 | 0.44903 to 0.44805 |
| vflip_drift_pct | 0.411 to 0.422% | 0.272 to 0.277% |
| charge_drift_pct | 0.239 to 0.323% | 0.173 to 0.037% |
| stress at 1.62 V, held and peak | 1.723 and 1.769 V to 1.724 and 1.765 V | |
| stress at 1.98 V, held and peak | 2.097 and 2.167 V to 2.099 and 2.167 V | |

- vflip_ratio and charge_ratio move by 0.001 at most. With the extracted cells charge_ratio comes within 0.002 of its 0.45 limit at ff_low, 125 C, 1.98 V, and vflip_ratio within 0.002 of its 0.60 at ss_low, −40 C, 1.62 V. Neither has margin for the channel's own wiring.
- With the flip switch's resistance the drive deck read vflip_ratio 0.6047 and 0.6048 and charge_ratio 0.4003 and 0.4001, old and new. Its stress decks ran, but the stress measurement failed on both, because the decks save the schematic's nets and the resistance extraction splits each net of the flip switch into pieces. The pending row planned:bench:stress_net_list holds that.

### Levers not taken

- **A larger step ceiling.** The plateaus hold few of the drive deck's steps. At ss_low, −40 C, 1.62 V the recycling run took 8,103 steps, and about 1,440 of them fell on the plateaus, while each of the 40 phase edges of a period took about 55. A ceiling of 10 ns on the recycling run alone moved charge_steady_state from 0.29 to 0.05% at ss_high, 125 C, 1.62 V and from 0.02 to 0.24% at ff_low, 125 C, 1.98 V, and its saving was smaller than the spread between runs that shared the machine. On the stress deck a ceiling of 10 ns raised the held figure by 10 mV and saved 16%, and one of 50 ns raised the held figure from 2.150 to 2.268 V and the peak from 2.239 to 2.268 V, and took longer.
- **Fewer periods.** A drive deck with two recycling periods in place of three would read the drift between the first two. From the per-period figures of the three-period deck, that reads 1.19% on Vflip and 1.56% on the recycling charge at ss_high, 125 C, 1.62 V, against the 0.5% of both rows. The single factor of 0.925 leaves the high-MiM corners 4% below their own staircase, and the error falls by about a factor of five a period. Fewer periods need pre-charge levels that follow the corner, which the planned prediction of the staircase by SPUD's models brings.
- **Other solver options.** We ran each at ss_low, −40 C, 1.62 V and at ss_high, 125 C, 1.62 V on the old deck, side by side with the old deck itself, and the two tolerances of the last row also on the new deck.

| option | time | figures |
|---|---|---|
| relative tolerance 2e-3 | −22% at ss_low | class-D charge 1.9% high, charge_steady_state 1.00% at ss_high |
| charge tolerance 1e-13 | −35 and −36% | charge_steady_state 0.79% at ss_high, charge_ratio 0.004 low there |
| truncation tolerance 3 in both runs | −12 and −21% | charge_steady_state 0.42% and charge_ratio 0.0016 low at ss_high, and class-D 0.9% low at tt, 125 C, 1.98 V as the drive bench's solver section says |
| Gear integration | +28 and +14% | charge_ratio 0.0017 low at ss_high |
| iteration limit of 30 a step | no change | the same figures to the last digit, also at ff_low, 125 C, 1.98 V, so the rejected steps are rejected on truncation error |
| absolute tolerance 1e-10 or voltage tolerance 1e-5 | 0 to −15% on the old deck, none on the new one | charge_ratio within 0.0003 |

### Cost in CI

The README's section "CI time" projects these deck times onto CI. The extracted channel will also hold the H-bridge, capacitor 4's switches, 88 MiM units and the wiring between them. Merged, its device count is about that of the schematic, so we expect its decks near the times above. The layout has to confirm that, and the pending row planned:run:channel_extracted_deck_time stays until it does.

## Open points

- classd_excursion is out of reach with a pfet high side and an nfet low side whose outputs both float through the dead time. Over 20 mismatch samples at fs_low, 125 C, 1.98 V it read 0.51 to 1.24 V, so the goal on the nominal figure does not bound what mismatch does. A resistance in series with each side, which would make the loop current resistive, is the way in that we see. It would also enter the recycling mode's output dip, and it changes the H-bridge, so it needs a review of its own before it is built.
- channel_stress, channel_stress_peak and junction_forward_bias are unmet on the schematic at all 12 points, for the five causes under Results. We have made no attempt at them yet. A dummy switch against the low sides' turn-off charge, a stronger restore inverter in nonoverlap_cell and a well for XCHARGE that follows the higher of VDD and BOOST_TOP are the ways in that we see for the recycling runs, and the held row cannot be met while a held output may dip at all or class-D mode floats both outputs.
- output_dip reads 0.198 V at ff_low, 125 C, 1.98 V, 2 mV under its limit, which is the solver's resolution.
- vflip_ratio reads 0.6171 at worst against our aim of 0.625. The extracted turn_on row of the flip switch binds its XTRACK, the goal of its instantaneous stress binds the hold, and its layout binds XHOLD.
- The stress decks save the nets that `spud bench` lists from the schematic netlists. An extracted channel with other inner nets will fail its stress measurement until the list comes from the netlist that the run simulates.
- With the extracted cells put into the schematic, charge_ratio reads 0.413 at ff_low, 125 C, 1.98 V and vflip_ratio 0.6106 at ss_low, −40 C, 1.62 V, 0.037 and 0.011 inside their limits before the channel's own wiring is extracted.
- The pre-charge factor of 0.925 fits this channel less well since the flip switch takes less charge, and the steady-state rows rose to 0.40%. The ideal-switch stand-in of the tests drifts 0.58% in three periods for the same reason.
- The flip switch's handover row shows no overlap at the levels of the handovers between capacitors 3 and 2, each switch with 10 mV across. The channel's own bias, the levels of a cold start, and the handovers with capacitor 4's nfet and the H-bridge have no bench of their own and stand on the pending list.
- Idle leaves both outputs floating, as the plan's review found. A stop without the short state, a brown-out or a shock on the transducer puts voltage on the pins with no path to a rail, and no fix is planned yet.
