# Flip switch

## The design

flip_switch connects a mid-rail flipping capacitor (CAP) to an output (OUT) through one nfet_01v8, XSWITCH, whose gate is bootstrapped above the capacitor voltage. It serves capacitors 2 and 3, whose top plates move between about 0.17 and 0.83 VDD, where a plain transmission gate barely conducts at ss, 1.62 V and −40 C. One active-high input, EN, turns it on. Sizes live in design/sizing.toml, and `spud netlist` renders netlist/flip_switch.spice from them.

| port | direction | description |
|---|---|---|
| CAP | inout | flipping capacitor top plate |
| OUT | inout | transducer output |
| EN | input | phase input, active high |
| VDD, VSS | supply | 1.62 to 1.98 V |

EN drives XHOLD's 30 µm gate through XHOLD_ENABLE at every turn-on, besides the logic, and the channel's driver of EN must be sized for that load.

The cell has three voltage domains.

- The logic runs between VSS and VDD. EN_BAR is EN inverted by XBAR. EN_SLOW follows EN through XSLOW, an inverter loaded with a small MiM capacitor (XDELAY), and EN_BAR_LATE is EN_SLOW inverted. XSLOW's pfet is weak, so EN_SLOW rises slowly at turn-on and times the hold. Its nfet is stronger, so EN_SLOW falls soon after EN at turn-off. In runs of the handover deck of commit a42243a on the schematic, outside signoff, EN_BAR_LATE lagged EN_BAR by 0.31 to 0.82 ns at turn-on and by 0.12 to 0.28 ns at turn-off over the 24 points. EN_BAR_SHORT is a copy delayed by two more inverters, XCOPY and XSHORT. HOLD is a pulse from EN rising until EN_SLOW follows it.
- The boost domain floats between BOOST_BOTTOM and BOOST_TOP, the two plates of the boost capacitor XBOOST. When the switch is on, BOOST_BOTTOM follows CAP through XTRACK and BOOST_TOP sits a boost voltage above it.
- GATE swings from VSS to BOOST_TOP.

XCHARGE and XPASS, the two pfets that touch BOOST_TOP, sit in their own n-well tied to BOOST_TOP. Every other pfet sits in the VDD well.

HOLD has three drivers. XHOLD_ENABLE, an nfet with EN_BAR_LATE on its gate, passes EN straight to HOLD. The series pfets of a NOR of EN_BAR and EN_SLOW finish its rise to VDD, and the weak XHOLD_RELEASE pulls it down once EN_SLOW rises.

XBAR, XCOPY and XSHORT are sized to reduce the kicks that an input edge couples onto a held output. XBAR's pfet is three times its nfet. XCOPY is weak, so that EN_COPY's edges are slow. XSHORT is strong, so that EN_BAR_SHORT moves less past its rails when those edges and XRELEASE's gate couple into it. In the third attempt at the peak, the sizing of the three inverters took EN_BAR_SHORT's kicks from 56 to 42 mV above VDD and from 55 to 29 mV below VSS, and they remain.

## Normal operation

### Off

With EN low, XCLEAR holds BOOST_BOTTOM at VSS and XCHARGE charges BOOST_TOP to VDD, so XBOOST stores VDD. XHOLD_ENABLE passes the low EN to HOLD. The two series pfets XOFF_ENABLE and XOFF_LATE hold PASS_GATE at VDD, which keeps XPASS off. The stack XCASCODE, XRELEASE and XENGAGE holds GATE at VSS.

### Turn-on

1. EN rises and XHOLD_ENABLE passes it to HOLD, so XHOLD holds BOOST_BOTTOM at VSS from the start of the edge. XOFF_ENABLE opens and XON pulls PASS_GATE to BOOST_BOTTOM. EN_BAR_SHORT releases the stack, and once EN_BAR has fallen the NOR's pfets take HOLD to VDD.
2. XPASS connects BOOST_TOP to GATE. XCHARGE keeps feeding BOOST_TOP from VDD while GATE is low, so most of the gate charge comes from VDD and not from XBOOST.
3. EN_SLOW rises and EN_BAR_LATE falls. XHOLD_RELEASE brings HOLD down over a few hundred picoseconds, and XHOLD lets go of BOOST_BOTTOM as the gate finishes charging. With GATE near VDD, XTRACK pulls BOOST_BOTTOM up to CAP and the whole boost domain rises with it. GATE ends a boost voltage above CAP, and XFOLLOW keeps PASS_GATE on BOOST_BOTTOM so that XPASS never sees more than the boost voltage.

Holding BOOST_BOTTOM at VSS while the gate charges is what keeps it from being dragged below VSS. Without the hold, BOOST_TOP droops as it feeds the gate, and the floating bottom plate follows it down by several hundred millivolts, which overstresses every device with its gate at VDD and its source on BOOST_BOTTOM. XHOLD must be on before XPASS opens. A NOR alone raises HOLD only after EN_BAR has fallen, and then slowly through its two series pfets, so EN reaches HOLD through XHOLD_ENABLE instead. XHOLD_RELEASE is weak because a hold that ends while the gate still draws its charge lets the bottom plate dip once more.

### On

GATE sits at CAP plus the boost voltage, which is VDD scaled by the ratio of XBOOST to everything the boost domain drives. That boost is a fraction of VDD and not a regulated Vgs; we discuss this under changes to the plan.

### Turn-off

1. EN falls. XCLEAR pulls BOOST_BOTTOM towards VSS and PASS_GATE follows it through XFOLLOW and XCOUPLE, so XPASS stays on and GATE comes down with BOOST_TOP. Every device of the boost domain keeps the boost voltage or less across it. HOLD stays low, held by XHOLD_RELEASE while EN_SLOW is high and by XHOLD_ENABLE once EN_BAR_LATE has risen. A strong pull on BOOST_BOTTOM here would leave GATE behind and put the boosted gate across XTRACK and XFOLLOW.
   XTRACK, whose gate is still on the boosted GATE, keeps feeding BOOST_BOTTOM from CAP against XCLEAR, so the boost domain comes down only part of the way. With the 0.42 µm XSLOW nfet of commit a42243a, on the schematic at ss_low, 125 C, 1.62 V with CAP at 1.38 V, BOOST_BOTTOM stalled near 1.0 V and the switch still carried a quarter to a third of its on current until the stack engaged, about 0.56 ns after EN fell. The 1.0 µm nfet engages the stack about 0.26 ns after EN falls there, before the stall.
2. EN_BAR_LATE rises after EN_BAR and the stack pulls GATE to VSS. By then GATE has come part of the way down with the boost domain, which limits what XCASCODE holds. With CAP near 0.8 VDD it still holds more than 1.98 V for a moment, as the section on the handover shows. As soon as GATE starts to fall, XFOLLOW weakens and XOFF_ENABLE and XOFF_LATE, which EN and EN_SLOW have turned on by then, lift PASS_GATE to VDD and turn XPASS off.
3. XCHARGE recharges BOOST_TOP to VDD.

XPASS must let go of BOOST_TOP early in step 2. While it is on, the stack discharges the boost capacitor along with GATE, and the bottom plate is dragged below VSS against the weak XCLEAR. The two series pfets are therefore stronger than XFOLLOW, which only has to keep PASS_GATE on BOOST_BOTTOM while the switch is on.

The main switch is off only when the stack has pulled GATE down. The resistance bench prints this lag as turn_off_ns, from EN falling through half VDD to a tenth of the on conductance. On the extracted cell at commit 2aa6df0 it is 0.43 to 0.83 ns over the 24 points, against 0.63 to 1.40 ns with the 0.42 µm XSLOW nfet at commit a42243a. The non-overlap time of the channel must cover that lag as well as the sequencer overlap, and the handover bench below shows that nonoverlap_cell does.

While XCLEAR pulls BOOST_BOTTOM down, XTRACK is still on and a current flows from CAP to VSS until the stack engages. The resistance bench reports the charge that one whole on and off cycle takes from CAP and OUT as use_charge_pc, at two thirds of VDD. It includes the charge that lifts the boost domain to CAP, which every switch bootstrapped from its input pays. On the extracted cell it is 0.64 to 1.17 pC over the 24 points at commit 2aa6df0, against 0.76 to 1.41 pC at commit a42243a, whose stack engaged later. The section on the handover gives what that is worth in the channel's Vflip and what it costs in stress.

## Rules for the channel

The cell is safe only where the channel keeps to the rules below. The channel's benches must check each of them, and they stand on the pending list until those benches exist.

- Every phase input is low at power-up and goes low before VDD falls. A switch that is on when VDD collapses keeps its boosted gate with no stack to discharge it, and one whose EN is high during the ramp stays off until EN goes low.
- The channel enters idle only through its stop sequence, with the short held before the outputs float. A stop straight into idle leaves an output above VDD, and each off flip switch on it then holds more than 1.98 V.
- CAP stays at or below 0.85 VDD whenever the switch is on, so that XCASCODE holds less than 1.98 V once GATE has settled. At turn-off it holds more for a moment, as the section on the handover shows.
- The switch stays on for at most 1 µs. At ff and 125 C the boost leaks away through XCHARGE within microseconds, which is of no consequence in the 12 ns steps of the channel.

## Verification

The cell's rows are in signoff/flip_switch.limits.toml, at the six corners of the channel and at −40 and 125 C and 1.62 and 1.98 V at each. Three benches measure them on the extracted netlist.

- The resistance bench holds CAP at 0.15, 0.3, 0.5, 0.7 and 0.85 VDD with OUT 10 mV below, turns the switch on for 8 ns, and takes the resistance 7.5 ns after EN rises. It prints the largest resistance and the slowest turn-on, from EN crossing half VDD to 90% of the final conductance. A twin of the cell with no voltage across shares EN, and the bench takes the twin's OUT current from the cell's before it reads the conductance, as the section on the handover explains. At half VDD it also runs flip_switch_bare with its gate held at the boosted voltage that the cell showed, and prints the difference as ron_check_pct. flip_switch_bare is a second drawn cell that holds only the main switch, drawn by the same procedure with the same contacts, straps and buses, so the check compares like with like after extraction. A bare nfet from the schematic would carry none of the 1.5 Ω per port that the diffusion contacts and buses add, and would differ from the cell by about 20% for that reason alone.
- The stress bench loads CAP with a 40 pF flipping capacitor and OUT with the load's 40 pF, starts them from the voltages of nine turn-ons (the cold start with CAP at 0 V and OUT at VDD, four charge steps with CAP a third of VDD above OUT, and the four mirrored discharge steps), and runs each for 8 ns on and 4.4 ns off. spud.stress reads the waveforms.
- The leakage bench holds 1 V across the off switch in both directions at tt and 27 C.
- The handover bench puts two switches behind their own nonoverlap_cell, each with OUT 10 mV below its CAP, at the channel's two handovers between capacitors 3 and 2. The next phase rises 1 ns before the previous one falls, as the sequencer allows. The bench prints the gap from the previous switch falling to a tenth of its conductance to the next one reaching a tenth of its own, with the next cell's delay derated for hot silicon as the design notes "Non-overlap cell" describe. Each switch has a twin behind a nonoverlap_cell of its own, on the same phase, with no voltage across.

### How stress is counted

spud.stress reports, for every MOS device, |Vgs|, |Vgd|, |Vds| and the gate-to-bulk voltage in accumulation only, that is an nfet gate below its bulk or a pfet gate above its well. With a channel present the gate oxide sees Vgs and Vgd, not Vgb, so a boosted nfet with its bulk at VSS is judged by its Vgs and Vgd. The stress row counts a voltage only where a device holds it for 0.5 ns, and the stress_peak row counts it at any instant. Both hold the specification's 1.98 V. The bench's enable edges take 0.3 ns, and the output of a CMOS inverter kicks past its rail for about one edge, which only the stress_peak row sees. Figures are printed to the millivolt, because ngspice's relative tolerance of 1e-3 is about 2 mV at 1.98 V.

### Why the stress rows are out of reach

The specification's limit of 1.98 V equals the supply at the 1.98 V points. Every node that a device holds at a rail sits beyond that rail by the current pushed into it times the resistance of the device that holds it, and a neighbouring edge or a moving boost plate always pushes some current. Each device whose gate sits at one rail and whose drain or source sits on such a node then holds a little more than 1.98 V for as long as the current flows.

- Held for 0.5 ns, the excursions are a millivolt or two. The figure is 1.982 V at every 1.98 V point, set by XSHORT_N while EN_COPY sits 2 to 3 mV above VDD as the boost domain rises to CAP. Three attempts at the held row, made on the drawing before the hold went to XHOLD_ENABLE, each moved it by a few millivolts and none brought it to 1.980 V.
- At an instant, edges inside the cell kick their neighbours past the rails that hold them, by 29 to 53 mV at the largest on each of the seven nodes that the third attempt tabled. The largest is STACK_UPPER, which fell 53 mV below VSS in the third attempt as the stack let go, and gives XCASCODE a Vgs of 2.032 V at ss_high, −40 C, 1.98 V. The kick on a held node grows with the edge rate of its neighbour and shrinks with the strength of the device that holds it, and widening that device brings more coupling capacitance with it.
- Three attempts aimed at the peak took it from 2.165 V to 2.032 V. The first gave the boost bottom plate its hold before the pass pfet opens, the second let the pass pfet go early at turn-off, and the third sized the enable inverters against their kicks. None brought any 1.98 V point under 2.015 V, and in the run of the final drawing the lowest 1.98 V point reads 2.016 V.

Both rows stand on the pending list as out of reach, with their three attempts each. A row that is out of reach fails no run, so a goal holds each figure at its best value plus the solver's 2 mV, 1.984 V for the held figure and 2.034 V for the peak. We tried the held goal once on a copy of commit d95c6bb whose hold NOR had 1 µm pfets instead of 4 µm. Its held figure rose to 2.030 V at ss_low, 125 C, 1.98 V, the goal check failed with `spec.stress: 2.03 (at most 1.984)`, and the run ended SIGNOFF FAIL. The copy was not committed.

### The handover

The handover row asks the next switch to reach a tenth of its conductance only after the previous one has fallen to a tenth, each behind its own nonoverlap_cell, with the sequencer's 1 ns overlap and the next cell's delay derated for hot silicon. It once stood unmet at 14 of the 24 points, −0.68 ns at worst at ss_low, 125 C, 1.62 V, in the CI run on a clean clone of commit 745bf7e. The bench then held both switches at 0.85 VDD.

Most of that shortfall was the bench's own error. The bench took the conductance as the current into OUT over the 10 mV across the switch, and a moving gate couples current into OUT through the main switch's overlap capacitance. We dumped the waveforms of the schematic deck of commit 40c305c at ss_low, 125 C, 1.62 V, with twins added as below so that the coupling could be read apart.

- As the next switch's GATE rose from VSS to about VDD, before the boost, it put up to 0.21 mA into OUT, where a tenth of the switch's final current at 10 mV is 0.056 mA. The bench took the switch as on at 13.96 ns, with GATE still within a few millivolts of VSS. Counted without the coupling, it reaches a tenth at 14.80 ns, with GATE at 2.25 V and CAP at 1.38 V.
- As the stack pulled the previous switch's GATE down, the coupling drove OUT's current up to 0.36 mA the other way, which kept the previous switch above a tenth by the bench's count after it had stopped conducting.

Each switch of the bench now has a twin on the same phase, behind its own nonoverlap_cell, with CAP and OUT at the same level. The twin's OUT current is the coupling alone, and the bench takes it from the switch's current before it reads the conductance. The resistance bench has the same error in its turn-on and turn-off times and the same fix, with a twin that shares EN. Stand-ins in the bench tests with 50 fF from the gate to each side read the hand figures of the stand-ins without it, where the earlier decks read the turn-on of the resistance stand-in about 0.11 ns early and the handover stand-in's turn-off 0.12 ns early.

With the coupling gone, 0.85 VDD became the easiest level and not the hardest. A switch at a low level turns on as soon as its gate passes the level plus a threshold, early in the gate's rise, and turns off only when the stack has pulled the gate nearly to VSS. The bench now runs the levels of the two handovers between capacitors 3 and 2, at 0.925 of SPUD's ideal levels as the drive deck starts them. A goes from 0.308 to B at 0.463 of VDD on the charge staircase, and from 0.463 to B at 0.308 on the discharge staircase, each switch with 10 mV across at its own level, and the bench prints the smaller gap and its pair. A four-pair version of the deck, run outside signoff on the schematics of the 0.42 and 1.0 µm cells at all 24 points, gave gaps at least 0.1 ns larger for the two handovers between capacitors 2 and 1. At those two pairs the cell as it was fell short by 0.018 ns at ss_low, 125 C, 1.98 V.

#### A sooner stack

The wait for EN_BAR_LATE is the time in which the stack cannot help a switch at a low level, and in which XTRACK feeds the stalled boost domain from CAP. We widened XSLOW's nfet, which pulls EN_SLOW down at turn-off, and left its pfet, which times the hold at turn-on. We swept the nfet on the schematic at all 24 points outside signoff, with the benches of commit a42243a. The gap column is from its handover bench at 0.85 VDD, the other columns from the resistance and stress benches.

| XSLOW nfet | worst handover gap at 0.85 VDD | worst turn_on | stress, held | stress_peak |
|---|---|---|---|---|
| 0.42 µm | 0.339 ns | 1.754 ns | 1.985 V | 2.078 V |
| 0.7 µm | 0.440 ns | 1.765 ns | 1.985 V | 2.078 V |
| 1.0 µm | 0.485 ns | 1.770 ns | 1.984 V | 2.078 V |
| 1.5 µm | 0.523 ns | 1.779 ns | 1.984 V | 2.105 V |

- 1.0 µm takes most of the gain with the cell's peak unchanged. At 1.5 µm the peak rises at ss_high, −40 C, 1.98 V.
- The turn-on grows by about 0.02 ns, because the wider nfet loads EN_BAR and EN_SLOW a little.
- At the level pairs on the schematic, with the four-pair deck above, the worst gap was −0.062 ns with 0.42 µm, 0.037 ns with 0.7 µm and 0.087 ns with 1.0 µm.
- The schematic's stress figures differ from the extracted ones, so the table compares sizes and not limits.

The cell now has the 1.0 µm nfet. The sign-off runs on the extracted cells:

| run | bench | XSLOW nfet | handover gap, worst | where | points below 0 |
|---|---|---|---|---|---|
| CI on a clean clone of 745bf7e | before the twins, 0.85 VDD | 0.42 µm | −0.68 ns | ss_low, 125 C, 1.62 V | 14 |
| a42243a | twins, 0.85 VDD | 0.42 µm | 0.731 ns | ff_low, 125 C, 1.98 V | 0 |
| 2c87381 | twins, 0.85 VDD | 1.0 µm | 0.944 ns | ff_low, 125 C, 1.98 V | 0 |
| d8cf8f6 | twins, level pairs | 0.42 µm | −0.018 ns | ss_low, 125 C, 1.98 V | 1 |
| 2aa6df0 | twins, level pairs, 100 ps ceiling | 1.0 µm | 0.237 ns | sf_low, 125 C, 1.98 V | 0 |

doc/attempts/handover_1.md and doc/attempts/handover_2.md record the steps. Commit 8a395b7 took the nfet back to 0.42 µm for the stress below while the bench still ran at 0.85 VDD, and commit 6ea8f4d widened it again once the level pairs showed that the row needs it.

#### The stress it costs in the channel

The cell's stress bench turns the switch off only after CAP and OUT have shared their charge, with CAP at about 0.67 VDD at most. In the channel, the switches of capacitor 1 turn off with CAP near 0.80 VDD and GATE near 3.24 V at 1.98 V. A sooner stack pulls STACK_UPPER down while GATE is still high, and XCASCODE holds the difference for a moment. We read GATE less STACK_UPPER of every flip switch from the raw files of the channel's stress decks at the twelve 1.98 V points, with the 1.0 µm cell in the channel's sign-off run at commit 2c87381 and with the 0.42 µm cell put into the same run files and rerun outside signoff.

| XSLOW nfet | largest XCASCODE Vds in the channel | where |
|---|---|---|
| 0.42 µm | 1.95 to 2.12 V | 2.117 V at ss_high, −40 C, 1.98 V, XS1N |
| 1.0 µm | 2.08 to 2.29 V | 2.286 V at ss_high, −40 C, 1.98 V, XS1N |

- The 1.0 µm cell raises that voltage by 0.12 to 0.19 V at every point. It sets the channel's instantaneous figure at 6 of the 12 points, and the worst, 2.286 V at ss_high, −40 C, 1.98 V, against 2.228 V before. The range of the held figure did not move. Both figures were unmet before and stay on the pending list.
- Even the 0.42 µm cell puts more than 1.98 V across XCASCODE for a moment at 10 of the 12 points, which the cell's own stress_peak row does not see. The pending list holds that gap in the cell's stress bench.

We took the handover over the instantaneous stress because the handover row is met with the wider nfet and missed without it, while the channel's instantaneous row is missed with either. The way to both is a stack that keeps XCASCODE under the boosted gate, for example one that waits for GATE itself to come down.

#### What the faster turn-off is worth in the channel

We reran the run files of the channel's drive deck from a sign-off run of the tree before this change, outside signoff, at two points. The flip_switch subcircuit of its cell file was in turn the schematic of commit a42243a, the schematic of commit 2c87381, which the final cell equals, and one with a 10 µm XCLEAR, and spud.drive read each run's drive.txt.

| flip switch | point | vflip_ratio | charge_ratio |
|---|---|---|---|
| a42243a, XSLOW nfet 0.42 µm | ss_low, 125 C, 1.62 V | 0.6166 | 0.3916 |
| 2c87381, XSLOW nfet 1.0 µm | ss_low, 125 C, 1.62 V | 0.6215 | 0.3893 |
| XCLEAR 10 µm, not taken | ss_low, 125 C, 1.62 V | 0.6036 | 0.3956 |
| a42243a, XSLOW nfet 0.42 µm | ff_low, −40 C, 1.98 V | 0.6130 | 0.3887 |
| 2c87381, XSLOW nfet 1.0 µm | ff_low, −40 C, 1.98 V | 0.6167 | 0.3868 |
| XCLEAR 10 µm, not taken | ff_low, −40 C, 1.98 V | 0.6010 | 0.3917 |

The figures of the 0.42 µm cell equal those of the channel's sign-off runs since commit 73f3674 at both points, and the channel's sign-off run at commit 2c87381 gives those of the 1.0 µm cell. Over all 24 points that run read vflip_ratio 0.6119 at worst, against 0.6078, and charge_ratio 0.4337, against 0.436.

#### Ways we did not take

- A stronger XCLEAR collapses the boost domain at once and turns a switch at a high level off without the stack. With 10 µm it gave 0.621 ns at 0.85 VDD on the schematic, but XTRACK then carries a heavy crowbar from CAP to VSS, and vflip_ratio fell by 0.012 to 0.013 at the two points of the table above. It does nothing for a switch at a low level.
- A stronger stack of 12 or 16 µm, beside the 1.0 µm nfet, gained 0.05 and 0.09 ns on the schematic with the bench before the twins. It pulls STACK_UPPER down harder under the same high GATE, and we did not run its stress figures.
- A break-before-make interlock would make each phase's nonoverlap_cell wait for the previous switch's gate to fall. GATE swings to the boosted level, so the sense would need a level shifter of its own, and every cell would need a wire from its neighbour. It changes the architecture, and with the row met we did not build it or send it to review.

### Hot leakage and charge per use

The channel met its rows on the schematic by 0.012 on vflip_ratio and 0.016 on charge_ratio, and with the extracted cells put into it the margins were 0.002 at the weakest points. Two properties of this cell set much of both figures, and we changed its devices for each. The runs below are `signoff run signoff/flip_switch.toml` on the extracted cells, on a clean clone of commit ea2afa4 before the change and on the clean clone of commit f593751 that the section "Results" names after it. The schematic figures come from runs of the same configuration with every layout left out.

#### Pfets that are off for long

Four pfets of the cell are off whenever the switch is off, which is all of idle and all but two steps of each period. They are XPASS, XCOPY_P, XHOLD_PB and XSLOW_P. At 0.15 µm a pfet_01v8 leaks 0.18 µA per µm with VDD across it at ff, 125 C and 1.98 V, and with six flip switches the channel drew 20.60 µA in idle there. These four are now 0.18 µm long, which leaks about 150 times less, and off_pfet_length_um in the sizing file gives their length.

| device | role | before | after |
|---|---|---|---|
| XPASS | boost top onto the gate | 12 µm, 0.15 µm | 14.4 µm, 0.18 µm |
| XCOPY_P | EN_COPY inverter | 2.5 µm, 0.15 µm | 2.5 µm, 0.18 µm |
| XHOLD_PB | series pfet of the hold NOR | 4 µm, 0.15 µm | 4 µm, 0.18 µm |
| XSLOW_P | EN_SLOW rise, which times the hold | 0.84 µm, 0.15 µm | 1.1 µm, 0.18 µm |
| XDELAY | load on EN_SLOW | 4 × 4 µm | 4.2 × 4.2 µm |

- XPASS is wider to keep the gate's charging time.
- XSLOW_P and XDELAY keep the hold's length. With XSLOW_P at 1.0 µm on the 4 µm capacitor, EN_BAR's fall kicked EN_SLOW 57 mV below VSS, and XSLOW_P, with its source on VDD, held 2.037 V at ss_low, −40 C, 1.98 V, over the goal of 2.034 V. With 1.1 µm on the 4.2 µm capacitor, which keep the same hold, it held 2.034 V.

#### Charge per use

A switch bootstrapped from its input takes charge from CAP at each use. Ammeters in series with XTRACK, XCLEAR and XHOLD of the schematic, at ss_low, −40 C, 1.62 V with CAP at two thirds of VDD, showed where the 0.594 pC of one use goes, in a deck of our own with a 10 ps step ceiling.

| path | charge |
|---|---|
| through XTRACK while EN is high, the lift of the boost domain to CAP and the current into XHOLD while the hold lasts | 0.471 pC |
| through XTRACK after EN falls, into XCLEAR until the stack engages | 0.122 pC |

We made the boost domain lighter and the crowbar weaker.

- XHOLD is 30 µm instead of 40 µm. Its drain junction is the largest capacitance on the boost bottom plate of the extracted cell, and the lighter domain lifts faster.
- XTRACK is 2.5 µm instead of 3 µm, which draws less current into XHOLD and XCLEAR, and the faster lift pays for its slower pull.
- XCLEAR is 1.2 µm instead of 1.5 µm, which shortens the crowbar at turn-off.
- XSHORT_N is 3 µm instead of 4 µm. With the lighter domain, the kick of EN_BAR_SHORT's fall on STACK_UPPER gave XCASCODE 2.038 V at ss_high, −40 C, 1.98 V, and the slower edge takes it to 2.030 V.

The resistance bench's use_charge_pc, before and after.

| cell | ss_low, −40 C, 1.62 V | ff_low, 125 C, 1.98 V | over the 24 points |
|---|---|---|---|
| schematic, before | 0.592 pC | 0.647 pC | 0.442 to 0.891 pC |
| schematic, after | 0.491 pC | 0.507 pC | 0.358 to 0.693 pC |
| extracted, before | 0.826 pC | 0.905 pC | 0.636 to 1.171 pC |
| extracted, after | 0.686 pC | 0.720 pC | 0.514 to 0.943 pC |

Going further costs a row. A narrower XTRACK fails turn_on, a shorter hold raises the instantaneous stress, and XHOLD under 30 µm does not fit the layout's plan. The notes "Vflip margin, first attempt" to "Vflip margin, third attempt" record three attempts.

#### The stress it moves

The held figure stays 1.982 V at every 1.98 V point. The instantaneous figure moved by −12 to +5 mV over the 24 points, and at the 1.98 V points as below.

| point, 1.98 V | stress_peak before | after |
|---|---|---|
| ss_low, −40 C | 2.032 V | 2.033 V |
| ss_low, 125 C | 2.018 V | 2.020 V |
| ss_high, −40 C | 2.031 V | 2.030 V |
| ss_high, 125 C | 2.018 V | 2.018 V |
| sf_low, −40 C | 2.030 V | 2.034 V |
| sf_low, 125 C | 2.020 V | 2.017 V |
| fs_low, −40 C | 2.024 V | 2.028 V |
| fs_low, 125 C | 2.019 V | 2.014 V |
| ff_low, −40 C | 2.030 V | 2.018 V |
| ff_low, 125 C | 2.021 V | 2.012 V |
| tt, −40 C | 2.025 V | 2.024 V |
| tt, 125 C | 2.020 V | 2.015 V |

- The worst is now 2.034 V at sf_low, −40 C, 1.98 V, XSLOW_P, equal to its goal, which passes.
- The channel's own stress rows see the cell too, and the design notes "Channel" give them.

#### Layout

XCOUPLE sits above the island. With XHOLD at 30 µm the island is lower than the upper metal3 track, and the capacitor came 1.13 µm from that track, under the 1.34 µm of capm.11. The generator now places it clear of the track as well as of the island. The cell is 43.0 × 34.0 µm, 1,464.6 µm², against 1,429 µm² before.

### Solver settings and cost

Both transient benches use ngspice's KLU solver and a truncation tolerance of 1 in place of the default 7. The step ceiling is 100 ps in the resistance bench and 50 ps in the stress bench, where it was 20 ps in both. The tight tolerance makes the solver take short steps on the edges and long ones on the plateaus. The stress bench also stops each case at 15 ns instead of 18 ns, 4.4 ns after EN has fallen. In the run with the old benches, no worst figure at any point came later than 2.6 ns after EN started to fall.

We ran `signoff run signoff/flip_switch.toml` under `/usr/bin/time -v` on a clean clone, once at commit c0c066f with the old benches and once at commit 17d537b with the new ones, on the same 8-core machine. Processor time is user plus system time of the command. The second run shared the machine with other simulations, so its processor time is, if anything, on the high side.

| run | wall time | processor time |
|---|---|---|
| c0c066f, old benches | 9 min 8 s | 70.2 min |
| 17d537b, new benches | 2 min 58 s | 15.1 min |

We compared each row's figure at every point from the two runs' spec/values.csv files. For the two stress figures we also ran the new stress deck at all 24 points with a 5 ps step ceiling and the default tolerance, as a reference.

| row | worst before | worst after | largest change at any point |
|---|---|---|---|
| on_resistance | 22.600 Ω, ss_low, 125 C, 1.62 V | 22.595 Ω, same point | 0.10% |
| turn_on | 2.4854 ns, ss_low, −40 C, 1.62 V | 2.4867 ns, same point | 0.58% |
| off_leakage | 0.05356 nA, tt, 27 C | 0.05356 nA | none, an operating point |
| area | 1,429 µm² | 1,429 µm² | none, the same layout |
| resistance_check | 0.0016%, ss_low, −40 C, 1.62 V | 0.042% | 0.04 percentage points |
| stress (held 0.5 ns) | 1.982 V, ss_low, 125 C, 1.98 V | 1.981 V at every 1.98 V point | 1 mV |
| stress_peak | 2.165 V, sf_low, −40 C, 1.98 V | 2.168 V, same point | 8 mV, at ff_low, −40 C, 1.98 V |

- Every row but stress_peak is within 1%, and the held stress figure is within 2 mV, at every point.
- The stress_peak figure moved by more than 2 mV at 9 of the 24 points, by up to 8 mV. It is the top of a spike about 100 ps wide, and the old 20 ps ceiling with the default tolerance read it low. Against the 5 ps reference the old bench was up to 8 mV low (6 points beyond 2 mV), and the new one is up to 5 mV off (3 points beyond 2 mV, the worst at ss_high, −40 C, 1.98 V).
- At that point the peak read 2.106 to 2.111 V over step ceilings from 20 to 100 ps and tolerances from 0.2 to 1. We take a few millivolts as the resolution of the peak figure.
- The held figure is within 2 mV of the reference at every point.
- resistance_check compares two simulations of the same main switch and sits near zero, so we give its change in percentage points.

### Cost of the twins and the level pairs

The twins double the flip switches of the handover and resistance decks, and the level pairs run the handover twice in each deck. We ran `signoff run signoff/flip_switch.toml` under `/usr/bin/time -v` on this 8-core machine with no other simulation running. Processor time is user plus system time of the command.

| run | handover deck | wall time | processor time |
|---|---|---|---|
| clean clone of 40c305c | one level, no twins, 20 ps | 1 min 35 s | 699 s |
| tree of d8cf8f6, 0.42 µm nfet | two pairs, twins, 50 ps | 2 min 34 s | 1,147 s |
| tree of 6ea8f4d, 1.0 µm nfet | two pairs, twins, 50 ps | 2 min 29 s | 1,104 s |
| tree of 2aa6df0 | two pairs, twins, 100 ps | 1 min 58 s | 897 s |

- The sign-off stays under the 20 processor minutes that the issue on the handover asks for. We did not see the 1,464 s that the issue reports for commit 69fbe99, and 40c305c took 699 s here.
- The 100 ps ceiling is the resistance bench's. With 50 ps the sign-off took 1,104 s, close to those 20 minutes. With 100 ps the CI run on a clean clone of commit e6267a0 took 53 min 15 s on 2 cores, and its flip switch check 489 s.

We reran the 24 handover run files of the sign-off of 2aa6df0 at 20, 50 and 100 ps and compared every point with the 20 ps run.

| step ceiling | largest change of the gap | of turn_off_ns | of turn_on_ns |
|---|---|---|---|
| 20 ps | reference | reference | reference |
| 50 ps | 10 ps | 9 ps | 3 ps |
| 100 ps | 11 ps | 9 ps | 6 ps |

The worst gap reads 0.240 ns at 20 ps and 0.237 ns at 100 ps, at the same point and pair.

We compared each row at every point from the spec/values.csv files of the sign-off runs of 40c305c and 2aa6df0.

| row | 40c305c | 2aa6df0 | change at any point |
|---|---|---|---|
| on_resistance | 23.080 Ω, ss_low, 125 C, 1.62 V | 23.080 Ω, same point | 0.015 Ω at most |
| turn_on | 2.858 ns, ss_low, −40 C, 1.62 V | 2.939 ns, same point | +0.072 to +0.190 ns |
| off_leakage | 0.0536 nA, tt, 27 C | 0.0536 nA | none |
| area | 1,429 µm² | 1,429 µm² | none |
| resistance_check | 0.0047% | 0.0012% | 0.004 percentage points |
| stress (held 0.5 ns) | 1.982 V, every 1.98 V point | 1.982 V | 2 mV at most |
| stress_peak | 2.032 V, ss_high, −40 C, 1.98 V | 2.032 V, ss_low, −40 C, 1.98 V | −2 to +6 mV |
| handover | −0.681 ns, ss_low, 125 C, 1.62 V, at 0.85 VDD | 0.237 ns, sf_low, 125 C, 1.98 V, at the level pairs | +0.57 to +1.35 ns |

- The twin moves the turn-on later at every point, because the gate's coupling no longer counts as conduction, and the 1.0 µm nfet adds up to 0.025 ns. The row keeps 0.061 ns.
- on_resistance and resistance_check move by the twin's small current at the reading, 0.11% of the resistance at most.
- The stress decks did not change. Their figures moved with the 1.0 µm nfet alone.

## Results

The table gives the worst figure of each row over its points, from `signoff run signoff/flip_switch.toml` on the extracted cells (parasitics "rc") on a clean clone of commit f593751. The column before is the run of a clean clone of commit ea2afa4, whose cell equals that of commit 2aa6df0.

| row | limit | before | after | where, after |
|---|---|---|---|---|
| on_resistance | at most 30 Ω | 23.08 Ω | 23.06 Ω | ss_low, 125 C, 1.62 V |
| stress (held 0.5 ns) | at most 1.98 V | 1.982 V, missed | 1.982 V, missed | every 1.98 V point |
| turn_on | at most 3 ns | 2.939 ns | 2.942 ns | ss_low, −40 C, 1.62 V |
| off_leakage | at most 1 nA | 0.054 nA | 0.054 nA | tt, 27 C |
| area | at most 1,500 µm² | 1,429 µm² | 1,464.6 µm² | layout |
| resistance_check | at most 10% | 0.0012% | 0.0025% | ss_low, −40 C, 1.62 V |
| stress_peak | at most 1.98 V | 2.032 V, missed | 2.034 V, missed | sf_low, −40 C, 1.98 V |
| handover | at least 0 ns | 0.237 ns | 0.259 ns | sf_low, 125 C, 1.98 V |

- Both stress rows are out of reach, as the section on stress explains, and stand on the pending list with their attempts. Their goals passed, the instantaneous one with no room left.
- The handover row is met at all 24 points, at the levels of the two handovers between capacitors 3 and 2, as the section on the handover explains. Handovers to and from capacitor 4's plain nfet and the H-bridge have no bench, and the pending list holds them.
- The bench holds each switch with 10 mV across at its own level. In the channel the next switch sees the whole step, with its OUT still at the level of the switch before. We biased B that way in the run files of 2aa6df0 outside signoff, and the charge pair read 0.232 ns at sf_low, 125 C, 1.98 V, against 0.237 ns for the bench's worst pair there. The levels of a cold start, 0.10 and 0.15 VDD, read 0.096 and 0.098 ns there with 10 mV across. Both stand on the pending list.
- turn_on has 0.058 ns left. The hold through XHOLD_ENABLE lets BOOST_BOTTOM go later, which cost 0.37 ns against the drawing before it. The twin of the resistance bench added 0.06 ns at this point that the coupling had hidden, and the 1.0 µm nfet 0.02 ns.
- The cell is 43.0 × 34.0 µm. The drawn main switch alone, flip_switch_bare, is 126 µm².

## Changes to the plan

- **The boost is a fraction of VDD.** The plan asks for a regulated Vgs. We have no reference in the cell, and a regulator would draw current in idle, where the channel may take 1 µA in all. The boost is set by capacitor ratio, and we bound the stress by sequence instead. The boost is referenced to CAP, the gate charges from VDD while the boost bottom is held at VSS, the turn-off takes the whole boost domain down before the stack engages, and the stack itself engages late. At 1.62 V the boost still leaves the resistance well inside its row.
- **The gate pull-down is a stack of three.** XCASCODE has its gate at VDD as the plan asks. XRELEASE (EN_BAR_SHORT) releases the stack at once when EN rises, and XENGAGE (EN_BAR_LATE) engages it only after the boost domain has come down, so that XCASCODE never sees the full boosted gate.
- **|Vgb| is counted in accumulation only.** Any boosted nfet with its bulk at VSS has |Vgb| near 3 V when on, so the plan's 1.98 V bound on |Vgb| in every state cannot be met by any boosted switch (the second review of the plan, case 3). |Vgs| and |Vgd| stay bounded at all times.
- **Stress has two rows.** The plan holds every device voltage to 1.98 V. One row counts a voltage that a device holds for 0.5 ns and the other counts it at any instant. Both are binding, and both stand out of reach with their best figures held by goals.
- **The main switch is 120 µm wide.** The plan's 50 µm needs 1.6 to 1.7 V of gate drive for 16 Ω, which a boost that is a fraction of VDD does not give at 1.62 V, and the extracted diffusion contacts add about 1.5 Ω per port.
