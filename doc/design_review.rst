Design review
=============

The design
----------

We build one differential charge-recycling channel on SKY130 and the SPUD tool that sizes it. The channel is a full H-bridge with four flipping MiM capacitors (n = 4). It drives a capacitive ultrasound transducer at 850 kHz from a 1.62 to 1.98 V supply. Between the two supply plateaus of each half period the capacitors take charge off the load in a falling staircase, the load is shorted, and the capacitors hand the charge back so that the load starts the next plateau at Vflip. The supply then only tops the load up from Vflip to VDD.

This note is the project's record of the design review of the channel plan and of the cases filed in issue 6. Each row gives the failing case in one line, its severity, the fix or the reason for none, and the test or run that covers it.

- Most covers are cells, benches or SPUD parts that are not built yet. Such a row says so and names the part that will carry the test.
- Each part that is not built yet also stands as a row in signoff/pending.

Findings of the design review
-----------------------------

The design review of the channel plan has seven serious findings in its section "Serious" and seven minor ones in its section "Minor". The channel plan carries each fix. We number them S1 to S7 and M1 to M7 in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 31 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Class-D ran through the same non-overlap generator, so the no_nonoverlap fault raised both modes and charge_ratio peaked at 0.36 to 0.39, under its 0.45 limit.
     - serious
     - The class-D phases get a 2 ns bench dead time, the patch bypasses only the eight flip-phase delays, and the bench drives the recycling phases with the 1 ns sequencer overlap. If the real design still stays under the limit, the fault stays listed as a miss with its measured figure, and the design is not weakened to catch it.
     - The no_nonoverlap fault in signoff/adiabatic_channel.toml with its row no_nonoverlap_charge_ratio, charge_ratio at ff_low, −40 C, 1.98 V only. On the schematic the clean channel reads 0.387 there and the patched one 0.543, so signoff's fault check passes. tests/test_faults.py checks that the patch still applies and leaves the four bridge cells in place.
   * - S2
     - short_flip_cap merges the top plate of capacitor 2 into VSS, so an ``.ic`` or a probe on that net voids the run or starts it cold.
     - serious
     - The drive bench names only the channel's ports and sets no ``.ic`` inside the channel. The flipping capacitors start from 0 V, and the stress probes move to a bench of their own.
     - The drive bench benches/adiabatic_channel_drive.sp names only ports and pre-charges the capacitors through the channel's own switches from a bench source. The short_flip_cap fault with its one-point vflip_ratio row at ss_low, −40 C, 1.62 V is not built yet, because it needs the channel layout.
   * - S3
     - An ``.ic`` on both ends of LS shorts the inductor at the operating point, and without a motional current the load still drifts 2.07% after four periods.
     - serious
     - SPUD solves the motional branch as a phasor and sets LS and CS element initial conditions with ``uic``. The specification adds charge_steady_state beside steady_state.
     - The steady_state and charge_steady_state rows at all 24 points, met on the schematic with 0.31% and 0.24% at worst. The drive bench takes the BVD start state from build/bench/channel_drive.spice, which ``spud bench`` writes for the instant each run starts, and tests/test_bench_inputs.py holds that state to the plateau state and to a hand value. The tests of the models drive the bare branch in ngspice from the state with the ideal waveform and require it back within 0.5% of its amplitude after two periods in each mode.
   * - S4
     - The boosted gate reaches about 2.8 V, so a pfet on it in the VDD well forward-biases by about 1 V, a single pull-down sees 2.5 to 3.3 V, and a boost referenced to the capacitor side overstresses at the first charge step and at power-up.
     - serious
     - Every bootstrap pfet sits in its own n-well tied to the boosted node, and the gate pull-down is a stack whose top device has its gate at VDD. The boost is a fraction of VDD with the stress bounded by sequence instead of a regulated Vgs, as the section on changes to the plan explains. A stress bench covers a cold start and the charge and discharge steps.
     - The stress row of flip_switch and the wells of its layout (issue 2). The channel stress bench repeats the check on the whole channel over a power-up, a cold start, a steady period, the stop sequence and a power-down, where the rows channel_stress and junction_forward_bias are unmet on the schematic (C5 and C7 below).
   * - S5
     - ``set rndseed`` in .spiceinit does not fix the mismatch draws of ngspice-45, and ``reset`` draws again, so the two modes of one sample saw different devices.
     - serious
     - The SPUD runner renders ``.option seed=N`` into every deck, and a test runs one sample twice and across the mode change and requires identical figures. signoff states that it sets the seed of its own runs and keeps a sample's mismatch across ``alterparam`` and ``reset``, so the finding bears on the SPUD runner.
     - The repeat test of the SPUD runner in tests/test_runner_channel_sample.py runs one sample of the channel's drive deck at ss_low with seed 3 twice, and its class-D half against a deck that runs the same sample in class-D mode from the start with no ``reset``. Every measured line must be identical, and is. The runner's 40 samples at ss_low equal signoff's in every figure, as the design notes "SPUD runner" give.
   * - S6
     - A 20 s deck was assumed where stand-ins took 41 to 88 s, and fault rows re-simulated every point of a locked row, which put CI at 66 to 186 minutes against 60.
     - serious
     - Faults name one-point project rows, the corners drop to 24 points, the deck target is 40 s with merged fingers and BVD initial conditions, and the first channel bench measures the real extracted deck time.
     - The deck-time record in the design notes "Channel", section "Deck time", and the projection in the section "CI time" of the project overview. One schematic drive deck takes 34 processor seconds. With the extracted cells put into the schematic it took 135 s with capacitance only and 500 s with the flip switch's resistance, which does not fit CI on 2 cores and stands on the pending list.
   * - S7
     - A transistor-level NSGA-II search with 50 trials per generation costs about 26 hours per generation on 2 cores.
     - serious
     - The search is staged (models and a lumped deck, then 8 samples, then 40 samples on the final front only), capped by trial count, and prints its expected time before it starts.
     - The recorded time of the first optimiser study. Not built yet. The SPUD optimiser has no issue yet.
   * - M1
     - The kit's MiM generator draws units of at most 30 × 30 µm at a 31.2 µm pitch, so 4 × 40 pF takes 89,600 µm² and Cf of 50 pF brings the channel to about 147,600 µm².
     - minor
     - Cf stays at or below 45 pF. Larger plates drawn directly, or circuits under the capacitors, buy back margin.
     - The area row of the channel. Not built yet. It needs the channel layout.
   * - M2
     - The RC corners move t_nov by −26% and +32%, and the xhigh_po model has no temperature coefficient in ngspice, so silicon at 125 C can be about 20% faster than any simulated t_nov.
     - minor
     - The cell's delay is set so that the simulated range sits inside 1.5 to 3.5 ns with the hot derating met too. The design notes "Non-overlap cell" work the derating from the card's coefficient. Case 2 of issue 6 turns it into a row.
     - The rows of nonoverlap_cell in signoff/nonoverlap_cell.toml, which ends SIGNOFF PASS. rising_delay holds the simulated range at all 24 points on the extracted cell, 1.692 ns at ff_low, −40 C, 1.98 V to 3.337 ns at ss_high, −40 C, 1.62 V. tnov_hot_derating holds the derated delay to 1.3 ns, with 1.380 ns at worst. The xhigh_po bench test fails if a kit update applies the coefficient in ngspice.
   * - M3
     - The hold switch sits inside every sharing loop, so the held output dips about 0.24 V below VSS at the first discharge step.
     - minor
     - The hold switches are sized for a dip under 0.2 V at every corner, and the stress bench reports the dip. The largest dip comes at the end of the discharge staircase, when the other low side turns on (C8 below), and the low-side driver turns on slowly enough to keep it under 0.2 V.
     - The row output_dip of the channel stress bench, met on the schematic at all 12 points with 0.198 V at worst at ff_low, 125 C, 1.98 V.
   * - M4
     - Drift and model error come out negative, and signoff fails a figure that meets a lone maximum only by being negative.
     - minor
     - The benches print magnitudes, as the row texts of the specification say.
     - tests/test_drive.py. Its drift cases hold a rising and a falling value in each of the two figures, and the ideal stand-in checks that both model errors are printed as magnitudes.
   * - M5
     - Sampling Vflip just before the high-side switch turns on read 0.758 at 1 ns overlap, because NH was already on.
     - minor
     - Vflip is sampled at the falling edge of the S1 phase input that ends the rising staircase.
     - The vflip_ratio measurement of the drive bench. tests/test_drive.py holds the ideal stand-in, whose switches close 2 ns after their phase rises, to the charge balance within 0.02, which a sample taken after PH closes would miss by about 0.3, and checks the worse output in both orders.
   * - M6
     - The published efficiency expression gives 0.805 where the ideal-switch bench gives 0.592, so the error over the expression is about 27%.
     - minor
     - The error is taken over the expression. The stretch row efficiency_vs_equation is expected to stay unmet, and the datasheet explains why.
     - The SPUD model tests hold equations 4 and 33 to hand calculations at one point. SPUD gives 0.8158 for the expression and 0.5961 for its supply-charge efficiency at x = 1, 1.8 V and 12 ns steps, about 27% apart. The stretch row efficiency_vs_equation, which gates nothing, is not measured yet, because it needs the drive bench.
   * - M7
     - ``make yield`` runs 200 samples, which take about 25 minutes on 8 cores and several hours on 2 cores.
     - minor
     - The project overview states the time, and the run stays out of CI.
     - No test is needed. ``make yield`` ran its 200 samples on the schematic in 11 min 50 s on eight workers, 94 processor minutes, as the report "Yield at ss_low" gives. The project overview states the cost, and the run stays out of CI.

Cases of issue 6
----------------

Issue 6 holds three cases from a second reading of the plan, none of them simulated there. The parts that cases 1 and 2 concern are not built, so their rules are written here as the description of those parts. Case 1 was simulated once since, in the design review of the flip switch change (finding R2 below), with the load driven class-D and stopped straight into idle. The channel stress bench now runs it on the channel, as the row below says. For case 2 we simulated the premise, that the kit's xhigh_po model does not move with temperature. The bench xhigh_po_temperature gave 38.48, 38.49 and 38.45 kΩ for 15 squares at tt and −40, 27 and 125 C, while an nfet beside it moved its current by 42% over the same range. The card's coefficient would take 24% off at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - 1
     - Taking every phase low at the end of plateau + at 1.98 V leaves CS to return about 14 pC to the floating CP, so an output leaves the rails by at least 0.3 V and PL or NH sees about 2.3 V.
     - rule, simulated
     - The channel enters idle only through the stop sequence. The staircase finishes, the short state (PL and NL high) holds for at least 10 µs, and then every phase goes low. The channel stress bench runs this stop after its steady period and holds every device to the stress limits through it.
     - The channel stress bench, whose warm run ends in the stop sequence, and benches/adiabatic_channel_stop_into_idle.sp, which tests/test_channel_stress.py runs at ff_low, −40 C, 1.98 V. There the stop into idle holds more than 0.3 V above the 1.98 V limit after the stop, as the case predicts, while the stress bench, whose warm run ends in the stop sequence, reads 2.16 V at most at any point (C5). The stress rows are unmet for the reasons of C5 to C7.
   * - 2
     - The optimiser is rewarded for a short resistor, and a 10-square cell that simulates 1.33 ns at low RC gives about 1.01 ns on silicon at 125 C, which leaves nothing for driver skew after the 1 ns sequencer overlap.
     - fixed in the cell, optimiser not built yet
     - A project row of nonoverlap_cell, also used as a constraint of the optimiser, requires the simulated low-RC t_nov times 0.76 to exceed 1 ns plus the worst gate-driver skew. The factor 0.76 is the card's tc1 of −2.47e-3/K over the 98 K from 27 C to 125 C. With the 0.3 ns skew at the top of what the review saw, the simulated t_nov must reach 1.71 ns, above the 1.5 ns floor of the rising-delay row in issue 4.
     - The row tnov_hot_derating of nonoverlap_cell, at all 24 points. It scales the whole rising delay by 1 − 2.47e-3 × (T − 27 C) above 27 C and needs 1.3 ns, and the extracted cell gives 1.363 ns at worst, at sf_low, 125 C, 1.98 V. The constraint of the SPUD optimiser is not built yet and stands in signoff/pending. The bench test of the xhigh_po model fails if a kit update adds the coefficient, so that the hand derating is not counted twice.
   * - 3
     - The mid-rail nfet gates reach 2.8 to 3.0 V over a bulk at VSS, so a 1.98 V bound on \|Vgb\| in every state can't be met, though the inverted channel shields the oxide.
     - fixed
     - The flip_switch stress measurement counts \|Vgb\| only in accumulation (an nfet gate below its bulk, a pfet gate above its well) and holds \|Vgs\| and \|Vgd\| to 1.98 V at all times, so the oxide limit is unchanged. The stress bench shows the case: on the schematic the main nfet reaches a \|Vgb\| of 2.94 V at ff_low, −40 C, 1.98 V while it is on.
     - The stress row of flip_switch and the tests of spud.stress, which count accumulation for an nfet and a pfet in both senses.

Changes to the plan
-------------------

The flip switch departs from the plan in the ways below. The design notes of the flip switch give the reasons, and the next section records the review of these changes.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Change
     - What the plan said and what we built
     - Covered by
   * - Boost by capacitor ratio
     - The plan asks for a regulated Vgs. The boost is VDD scaled by the boost capacitor ratio, and the stress is bounded by the turn-on and turn-off sequence.
     - The stress and on_resistance rows of flip_switch.
   * - Three-device pull-down stack
     - The plan asks for a stacked pair with its middle gate at VDD. The stack has a cascode at VDD and two enables, one released at once when EN rises and one engaged late when EN falls.
     - The stress row of flip_switch.
   * - Accumulation-only \|Vgb\|
     - The plan's stress bench prints \|Vgb\| of every device. We count it in accumulation only (case 3 of issue 6).
     - The stress row of flip_switch.
   * - Held stress
     - The stress row counts a voltage that a device holds for 0.5 ns, and the stress_peak row counts it at any instant. Both are binding. The held figure is 1.982 V and the peak 2.032 V on the extracted cell, so both rows stand on the pending list as out of reach after three recorded attempts each, and a goal holds each figure at its best value plus 2 mV.
     - The stress and stress_peak rows of flip_switch.
   * - Main switch width
     - 120 µm in 24 fingers instead of the plan's 50 µm, because the boost at 1.62 V is lower than the plan's 1.6 to 1.7 V and the extracted diffusion contacts add about 1.5 Ω per port.
     - The on_resistance row of flip_switch.

Review of the flip switch change
--------------------------------

The changes above had one design review, which took only the plan, the netlist template, the sizing file and the flip switch design notes as its input. It ran short ngspice decks of its own on the schematic. Its ten findings and what we did with each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Finding
     - Severity
     - What we did
     - Covered by
   * - R1
     - At every turn-off with CAP at 0.67 VDD or more, XHOLD pulled BOOST_BOTTOM down in about 50 ps while GATE lagged, so XTRACK and XFOLLOW saw 2.06 to 2.17 V for 30 to 50 ps, which the held figure hid.
     - serious
     - Fixed in the circuit. XHOLD now takes a pulse that lasts only from EN rising until EN_SLOW follows it, made by a NOR of EN_BAR and EN_SLOW, so it never pulls BOOST_BOTTOM at turn-off. XCLEAR alone brings the bottom plate down, and GATE follows it through XPASS.
     - The stress and stress_peak rows. After the three attempts at the peak, BOOST_BOTTOM stays within 31 mV of VSS in every case at every point of the run at commit 67e835e, and the largest peak comes from the stack as it lets go.
   * - R2
     - A stop into idle at the end of a plateau leaves the charge of CS on CP, so one output sits above VDD for microseconds and every off flip switch on it holds 2.17 to 2.29 V.
     - serious
     - This is case 1 of issue 6 seen from the flip switch. The stop sequence of the channel (the short held at least 10 µs before idle) is the rule, and the channel stress bench runs it.
     - The warm run of the channel stress bench and the stop-into-idle deck of tests/test_channel_stress.py.
   * - R3
     - The switch takes 0.4 to 1.0 ns to turn off after EN falls, which the plan's non-overlap budget does not count.
     - serious
     - Measured and met. The non-overlap time must cover the 1 ns sequencer overlap, the turn-off lag of the flip switch and the hot derating together. The handover bench of flip_switch puts two switches behind their own nonoverlap_cell. It first read the row as unmet at 14 of the 24 points, because it counted the current that a moving gate couples into OUT as conduction. A twin of each switch with no voltage across now takes that coupling out, in the resistance bench too, and the bench runs the levels of the two handovers between capacitors 3 and 2, where a lower level makes the gap smaller. XSLOW's nfet went from 0.42 to 1.0 µm, so that the stack engages sooner, and the resistance bench's turn_off_ns is now 0.43 to 0.83 ns on the extracted cell. The sooner stack puts up to 0.19 V more across XCASCODE when a switch of capacitor 1 turns off in the channel.
     - The handover row of flip_switch, 0.237 ns at worst at sf_low, 125 C, 1.98 V, in the sign-off run of commit 2aa6df0. The coupled and level-dependent stand-ins of the bench tests. The handovers with capacitor 4's nfet and the H-bridge, on the pending list.
   * - R4
     - Each on and off cycle takes 0.4 to 0.8 pC from CAP and OUT, mostly a crowbar through XTRACK while XCLEAR pulls the bottom plate down, which costs about 0.01 to 0.025 of Vflip/VDD.
     - serious
     - Kept and measured. The resistance bench prints use_charge_pc, 0.64 to 1.17 pC on the extracted cell at commit 2aa6df0, since the sooner stack of R3 cut it from 0.76 to 1.41 pC. Cutting XTRACK at EN fall needs a boosted control of its own, and we did not try it. SPUD's charge balance takes this charge per use through ``spud model --switch-charge``. With the schematic's 0.725 pC at ss_low, −40 C, 1.62 V on capacitors 2 and 3 it lowers Vflip/VDD from 0.6667 to 0.6443 at x = 1.
     - use_charge_pc of the resistance bench and the switch-charge tests of the SPUD models. The channel's vflip_ratio and charge_ratio rows, on the pending list.
   * - R5
     - If VDD collapses while a flip phase is high, GATE stays boosted with the stack unpowered and devices hold 2.5 to 2.6 V.
     - serious
     - A rule of the channel, written in the design notes. Every phase goes low before VDD falls.
     - The warm run of the channel stress bench, which takes every phase low 2 µs before VDD falls in 1 µs. tests/test_channel_stress.py checks that order on a stand-in.
   * - R6
     - A 1.98 V row at a 1.98 V supply has no margin, so pass or fail sits in the last printed digit.
     - minor
     - Kept. The limit is the specification's and does not change. The figure is printed to the millivolt, the resolution of the solver. On the extracted cell it reads 1.982 V, and the row stands on the pending list as out of reach after three recorded attempts.
     - The stress row and its three attempt records.
   * - R7
     - XCASCODE holds CAP + boost − (VDD − Vt), 1.93 V at CAP = 0.85 VDD, and exceeds 1.98 V above about 0.88 VDD.
     - minor
     - A rule in the design notes. CAP stays at or below 0.85 VDD, which equal capacitors meet with margin. An unequal split from the optimiser must keep to it. The rule holds the settled voltage only. At turn-off with CAP near 0.8 VDD, the channel's stress decks put 2.08 to 2.29 V across XCASCODE for a moment, which the cell's stress bench does not reach.
     - The optimiser constraint and the missing high-CAP turn-off case of the cell's stress bench, both on the pending list. The channel's channel_stress_peak row.
   * - R8
     - If EN is already high when VDD ramps up, BOOST_BOTTOM floats and the switch stays off until EN goes low.
     - minor
     - A rule of the channel in the design notes. Every phase is low at power-up.
     - The cold run of the channel stress bench, which ramps VDD in 1 µs with every phase low before the drive starts. tests/test_channel_stress.py checks that order on a stand-in.
   * - R9
     - The boost leaks away in microseconds at ff, 125 C, and BOOST_TOP dips 0.33 V below VDD at each turn-off, which forward-biases XCHARGE's source into its well.
     - minor
     - The design notes state the longest on time. The junction forward bias is printed by the stress bench as stress_junction_forward_v.
     - stress_junction_forward_v, which no row limits for the cell, and the channel's junction_forward_bias row, unmet on the schematic (C7 below).
   * - R10
     - Several statements of the plan and the notes no longer hold, such as the gate near 2.8 V, the 1.6 to 1.7 V Vgs and the 0.4 ns hold.
     - minor
     - The design notes give the simulated values and name the runs.
     - The design notes of the flip switch.

Found while building the channel
--------------------------------

The drive bench found the first four cases below on the schematic, and the channel stress bench the next four. The design notes "Channel" give the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 27 23

   * - No.
     - Finding
     - Outcome
     - What we did
     - Covered by
   * - C1
     - A pfet alone on capacitor 1, as the plan allows, has about 1 V of gate drive at 0.67 VDD and 1.62 V, and at ss_low, −40 C it charged the capacitor to 0.11 V of 1.08 V in a step.
     - fixed
     - Capacitor 1 takes flip_switch like capacitors 2 and 3. It stays under the cell's 0.85 VDD rule.
     - The vflip_ratio and steady_state rows of the channel.
   * - C2
     - A pfet_01v8 of 0.15 µm leaks 0.18 µA per µm at ff, 125 C, 1.98 V. The off high-side pfet and the non-overlap cells' output pfets took charge_ratio to 0.573 at ff_low, 125 C, 1.98 V.
     - fixed
     - The channel's pfets and the output pfet of nonoverlap_cell are 0.18 µm long, and charge_ratio there read 0.430, and 0.436 since the slower low-side turn-on of C8. The flip switch's own long-off pfets followed in A1 below.
     - The charge_ratio row at its hot points, and idle_leakage_hot since A1.
   * - C3
     - In class-D mode the two sides of a pair do not turn on together at every corner, so the floating load drags an output up to 0.67 V below VSS or 0.46 V above VDD.
     - open, out of reach
     - The high side is sized against the low side at tt. The slower low-side turn-on of C8 took it to 1.05 V above VDD at fs_low, 125 C, 1.98 V in a probe outside signoff. A3 below matched the drivers.
     - classd_excursion, a project row, and the class-D run of the channel stress bench, as A3 says.
   * - C4
     - The extracted cells take Vflip/VDD under 0.60 and its drift over 0.5% at ss_low, −40 C, 1.62 V, and make the deck 3.5 to 13 times slower.
     - open
     - Measured with a probe. The layout has to win the margin back.
     - The pending rows of the channel, which stay open until the layout exists.
   * - C5
     - A held output dips below VSS at every sharing step, and the turn-off of both low sides at the end of the stop sequence leaves the floating outputs about 0.17 V below VSS for microseconds. The high-side pfet of that output has its gate at VDD and holds 2.135 to 2.160 V.
     - open
     - Measured. With the limit equal to the supply, the held row can be met only with no dip at all, while M3 allows 0.2 V. We did not try a dummy switch against the turn-off charge or a wider low side.
     - channel_stress, unmet on the schematic at all 12 points and on the pending list.
   * - C6
     - When a phase input falls in 0.1 ns, DELAYED inside the non-overlap cells of PH and NH is pulled to about 2.2 V for some 40 ps through the channel of XGATE_NB, because a 1 µm inverter holds it.
     - open
     - Measured. nonoverlap_cell has no stress row of its own, and we left the cell as it is signed off.
     - channel_stress_peak, 2.182 to 2.228 V, unmet on the schematic at all 12 points and on the pending list.
   * - C7
     - XCHARGE of each flip switch has its source on VDD and its well on BOOST_TOP. The well lags VDD by up to 0.59 V in a 1 µs power-up at −40 C and falls up to 0.41 V below VDD at the turn-offs of the cold start's first charge staircase at 125 C.
     - open
     - Measured. The fix belongs to the flip switch, for instance a well that follows the higher of VDD and BOOST_TOP.
     - junction_forward_bias, 0.374 to 0.586 V, unmet on the schematic at all 12 points and on the pending list.
   * - C8
     - The largest output dip is not the first discharge step that M3 names. It comes when PL turns on at the end of the discharge staircase and takes OUTP from the level of capacitor 4 to VSS while NL holds OUTN, and it reached 0.232 V at ff_low, 125 C, 1.98 V.
     - fixed
     - The low-side driver's pull-up is 8 µm instead of 20 µm, so the low side turns on more slowly. The dip is 0.198 V at worst, and charge_ratio rose to 0.436 at that point, because class-D mode draws less charge with the slower low side. The class-D excursion of C3 grew with it.
     - output_dip at all 12 points and charge_ratio at all 24.

Found after the cells and the channel schematic were built
----------------------------------------------------------

The plan's review, in its section "Found after the cells and the channel schematic were built", names four more findings besides the flip switch's turn-off, which the flip switch's handover row covers. Issue 21 took the first three. The design notes "Flip switch" and "Channel" give the runs, in the sections "Hot leakage and charge per use" and "Margins before layout".

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 32 23

   * - No.
     - Failing case
     - Outcome
     - What we did
     - Covered by
   * - A1
     - Hot leakage. The channel drew 20.60 µA in idle at ff_low, 125 C, 1.98 V, mostly through the 0.15 µm pfets of the flip switches that are off while the switch is, and paid it in both modes.
     - fixed
     - XPASS, XCOPY_P, XHOLD_PB and XSLOW_P are 0.18 µm long, with XPASS and XSLOW_P widened and XDELAY enlarged to keep the turn-on and the hold. Idle reads 3.01 µA there, and charge_ratio at that point fell from 0.434 to 0.398 with A3.
     - The project row idle_leakage_hot, at most 5 µA at ff_low, 125 C, 1.98 V, and the long_off_pfets fault, which puts the four pfets back at 0.15 µm and fails that row with 21.98 µA. The specification's idle row stays at tt, 27 C.
   * - A2
     - Charge per use. Each flip switch took 0.59 pC from its capacitor per use on the schematic and 0.83 pC extracted at ss_low, −40 C, 1.62 V, which with the extracted cells left vflip_ratio 0.602 there.
     - improved, aim missed
     - XHOLD 30 µm, XTRACK 2.5 µm, XCLEAR 1.2 µm and XSHORT_N 3 µm make the boost domain lighter and the crowbars weaker. The charge per use is 0.49 pC on the schematic and 0.69 pC extracted there. vflip_ratio reads 0.6171 at worst on the schematic, against the aim of 0.625, and 0.6106 with the extracted cells. Three attempts at more are recorded, and the extracted turn_on row binds.
     - The vflip_ratio row at the 24 points, the flip switch's resistance bench (use_charge_pc), its turn_on row and its two stress goals, which pass.
   * - A3
     - The class-D race. The high side turned on well before the slow low side, the floating output went 0.79 to 1.18 V past a rail, and the class-D charge ranged from 386.0 to 413.6 pC over 20 mismatch samples at fs_low, 125 C, 1.98 V.
     - open, out of reach
     - The high side's driver nfet is 7 µm and the low side's pull-up 7 µm, which matches their turn-on. The excursion reads 0.163 to 0.587 V over the 24 points, and the class-D charge 395.0 to 408.9 pC over the same samples. No width brings it under 0.3 V, because the two sides' saturation currents part between the cold and the hot points, and mismatch still takes it to 1.24 V in one of those samples. Three attempts are recorded.
     - The project row classd_excursion at the 24 points, on the pending list as out of reach with a goal at 0.589 V, and the class-D run of the channel stress bench, which now sets the held stress figure at every point.
   * - A4
     - Idle leaves both outputs floating. A stop without the short state, a brown-out or a shock on the transducer puts voltage on the pins with no path to a rail.
     - open
     - None yet. The start and stop rules are stated for the sequencer. A short-state idle with an undervoltage lock is a candidate for a later change to the plan.
     - The stop-into-idle test of the channel stress bench shows the first case. The other two have no bench.
