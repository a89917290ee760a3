# SPUD and the charge-recycling transducer channel

## The design

We design one differential channel that drives a capacitive ultrasound transducer at 850 kHz from a 1.62 to 1.98 V supply on SKY130, and SPUD, the Python tool that sizes such channels.

The channel is a full H-bridge with four flipping MiM capacitors (n = 4). Each capacitor has its bottom plate on VSS, and its flip switches steer the top plate to either output. Between the two supply plateaus of every half period the capacitors take charge off the load in a falling staircase, the load is shorted, and the capacitors hand the charge back in reverse order. The load then starts the next plateau at Vflip of the opposite polarity, and the supply only tops it up from Vflip to VDD. The transducer is a Butterworth-Van Dyke load, stated once in spec/channel.toml. It is a bench element and never part of the signed-off block.

SPUD keeps the whole design in one sizing file, design/sizing.toml. The netlist writer, the Magic layout generator and the bench post scripts all read it.

- Its models predict Vflip from charge balance, the published efficiency, the supply charge of both drive modes and the steady state of the transducer.
- Its runner runs ngspice decks at the corners and mismatch samples of a row, with fixed seeds, on a local process pool or a Dask cluster.
- Its optimiser sizes the switches, the flipping capacitors and the non-overlap time in stages, from the models up to Monte Carlo on the extracted channel.

The models are built, and `spud model` prints them for the locked load and the sizes in design/sizing.toml, or for `--x` or `--cf` given on the command line. The design notes "SPUD models" in doc/ describe them. The runner is built, with `spud sweep`, `spud montecarlo`, `spud yield` and `spud compare`, and the design notes "SPUD runner" describe it. The optimiser is not built yet and stands on the pending list.

Two cells are drawn. Each has its design notes in doc/ and a configuration that signs it off against its own rows over the six corners of the channel.

- flip_switch is the bootstrapped nfet_01v8 switch of the mid-rail capacitors, with the design notes "Flip switch".
- nonoverlap_cell delays each rising phase edge and passes each falling one, with the design notes "Non-overlap cell". The channel uses twelve.

The channel, adiabatic_channel, is a sized netlist with the design notes "Channel". It puts the H-bridge, the four flipping capacitors, six flip_switch cells for capacitors 1 to 3, plain nfets for capacitor 4 and twelve nonoverlap_cell cells together. Its drive bench measures every row of the specification that the drive bench carries. The channel has no layout yet, so signoff holds those rows to the schematic and its sign-off stays open.

## Tools

The project needs `signoff`, which judges what we built and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, and it is not a sign-off.

It also needs ngspice 45, Magic, Netgen and KLayout on PATH, the sky130A kit in `$PDK_ROOT`, and Python 3.11 or newer. The spud package depends on numpy, sympy, matplotlib and tqdm. Its tests need pytest and Dask's distributed package, which the runner also takes for `--scheduler` (the `cluster` extra).

## Setting up a fresh machine

Two commands build and check everything from source.

```
make
make test
```

`make` builds every netlist and layout from source and signs off every configuration. `make test` runs the unit tests. The Makefile also has the targets below.

| target | what it does |
|---|---|
| `all` | the default, which runs `netlists`, `layouts` and `signoff` |
| `netlists` | writes the sized netlists under build/ |
| `benches` | writes the channel decks' load, timing and start state, and the nets that the stress decks save, under build/bench/ |
| `layouts` | draws the layouts under build/ with Magic |
| `signoff` | runs `signoff run` on every configuration |
| `yield` | runs 200 mismatch samples at ss_low through the runner, and prints the yield figures |
| `test` | runs the unit tests |

CI runs `.ci/run`. It installs any missing Debian package and the spud package with its test extra (`pip install -e '.[test]'`), runs `make test` and then `make`, and prints the pending list. It fails unless signoff/flip_switch.toml and signoff/adiabatic_channel.toml both end `SIGNOFF OPEN`, with every open item on the pending list. Any further configuration, signoff/nonoverlap_cell.toml among them, must end `SIGNOFF PASS`. The script works with an empty HOME.

## Sign-off configurations

| configuration | block | expected last line |
|---|---|---|
| signoff/flip_switch.toml | the flip switch cell and its bare main switch, with the cell's own rows and its handover behind nonoverlap_cell | SIGNOFF OPEN, because its two stress rows are out of reach and stand on the pending list |
| signoff/nonoverlap_cell.toml | the non-overlap cell, loaded by the flip switch, with the cell's own rows | SIGNOFF PASS |
| signoff/adiabatic_channel.toml | the channel against the locked specification, on the schematic until the layout exists, with its idle and stress benches and the no_nonoverlap and long_off_pfets faults | SIGNOFF OPEN, because every row needs the layout, and the model check, three stress rows and the class-D excursion are unmet on the schematic |

The channel's limits in signoff/adiabatic_channel.limits.toml and the load in spec/channel.toml are locked copies, and we never edit them. `signoff run` compares them with their originals in its lock check.

## The pending list

signoff/pending holds one row for each item that is not met yet, as a key, two spaces and a plain reason.

- A key is NAME:CHECK or NAME:CHECK:ITEM, for example `adiabatic_channel:spec:vflip_ratio`.
- When NAME is a configuration, signoff judges the row. A failing item under it is printed as open, and the run ends `SIGNOFF OPEN` instead of `SIGNOFF FAIL`. Such a row needs a reason of three words or more.
- A row under which nothing fails is an error. We remove each row as soon as its item passes.
- Rows whose first part is `planned` name work that signoff cannot see yet. These are faults with no `[[fault]]` entry, views, own checks and runs, SPUD parts and later cells. They are our own list, and we remove each one when its part lands.
- Lines that start with `#` and blank lines are ignored. We tried both with signoff 1.6c.

## Repository layout

| path | contents |
|---|---|
| spud/ | the Python package |
| spec/channel.toml | drive and load, locked |
| design/sizing.toml | the chosen sizes |
| netlist/ | subcircuit templates |
| layout/ | Magic Tcl generator |
| benches/ | ngspice decks and post scripts |
| rules/ | own layout rules |
| signoff/ | configurations, locked limits, pending list |
| xschem/, veriloga/ | symbol and behavioural model |
| tests/cases/, tests/fixtures/, tests/faults/ | own inputs, outside inputs, fault patches |
| doc/ | datasheet, design notes, design_review.rst |
| .ci/run | the CI script |
| pyproject.toml | the spud package |

The folders of parts that are not built yet, such as rules/, xschem/ and veriloga/, appear when those parts land.

## Runner and yield run

The runner's commands, its run folders and its comparisons with signoff are described in the design notes "SPUD runner". `make yield` runs 200 mismatch samples at ss_low through it, on the schematic until the channel is drawn, and prints the pass count, the one-sided 95% Clopper-Pearson lower bound of the yield and the yield that the margins give, with the run folder. It is not part of CI, because its 200 drive decks take about 100 processor minutes. The report "Yield at ss_low" in doc/ gives its last run, and `make yield` goes on with a stopped run where it stopped.

A corner sweep loads each corner's models once and steps its four points inside the process. Against the same 24 points run as 24 processes, that saved nothing we could measure.

| run | processor time |
|---|---|
| 24 drive points in 6 corner jobs, `spud sweep` (run timing_per_corner) | 781.0 s |
| the same 24 points in 24 jobs, `spud sweep --per-point` (run timing_per_point) | 778.9 s |
| ratio of the per-point run to the per-corner run | 0.997 |
| one model load, the ss_low models with the channel, median of 5 | 0.81 s |
| one `alterparam` and `reset` of the same deck, mean of 10 in each of 5 runs | 0.25 s |

The two sweeps ran side by side on three cores each, with a Monte Carlo run on two more, with the runner as it stood during the work, whose decks equal those of the committed runner. The load and reset times come from a probe script that we ran outside the repository. It put the drive deck through the runner at ss_low, −40 C, 1.62 V five times with its control section emptied and five times with ten `alterparam` and `reset` pairs in it, and ngspice flagged the emptied decks for running no analysis only after the load that we timed. The saving that the loads predict is 18 loads less 18 resets, about 10 s or 1.3% of the sweep, and it is smaller than the spread between runs. Other runs of the same corner sweep took 716.6 s on two cores beside a sign-off on four, and 636.9 s on a clean clone of commit f554082 with eight workers on an otherwise idle machine, so the load of the machine moves a sweep by more than the model loads do.

## CI time

We ran `.ci/run` on a clean clone at commit 9129a84, with an empty HOME, pinned to 2 cores with `taskset -c 0,1`, with no other simulation on the machine. It passed, with the channel and the flip switch at SIGNOFF OPEN and the non-overlap cell at SIGNOFF PASS. Processor time is user plus system time. The wall times of the three spec checks are the ones that signoff prints. The deck times come from rerunning run folders of the sign-offs on one core.

| run | wall time on 2 cores | processor time |
|---|---|---|
| `.ci/run`, all of it | 30 min 42 s | 60.4 min |
| unit tests within it, 385 in two halves side by side | 3 min 47 s | |
| spec check of `signoff run signoff/flip_switch.toml` | 290 s | |
| spec check of `signoff run signoff/nonoverlap_cell.toml` | 42 s | |
| spec check of `signoff run signoff/adiabatic_channel.toml`, on the schematic | 1,248 s | |
| one extracted flip_switch resistance deck with its twin, ss_low, −40 C, 1.62 V, one thread, at commit 2aa6df0 | | 11 s |
| one extracted flip_switch stress deck, ss_low, −40 C, 1.98 V, nine turn-ons, one thread, at commit 67e835e | | 23 s |
| one extracted flip_switch handover deck, two level pairs with twins, ss_low, 125 C, 1.62 V, one thread, at commit 2aa6df0 | | 14 s |
| one extracted nonoverlap_cell delay deck, ff_low, 125 C, 1.98 V, one thread | | 7 s |

The flip switch runs 73 extracted decks in all (24 resistance, 24 stress, 24 handover and one leakage), and the non-overlap cell 26 (25 delay and one static). The resistance and handover decks carry a twin of each flip switch, and each handover deck runs two level pairs. The design notes "Flip switch", section "Solver settings and cost", compare the figures before and after the solver settings that brought its sign-off from 70 to 12 to 15 processor minutes, before the handover bench came, and section "Cost of the twins and the level pairs" gives 699 processor seconds at commit 40c305c and 897 s at commit 2aa6df0 on 8 cores.

### The channel's share

The channel's sign-off runs 66 drive decks, one at each of the 24 points, 40 mismatch samples at ss_low, one at tt and 27 C for the model rows, and one for the no_nonoverlap fault, 12 stress decks, and 4 idle decks, three for the idle rows and one for the long_off_pfets fault. Until the layout exists they run on the schematic. The design notes "Channel", section "Deck time", give the runs behind the deck times below. Each deck ran on one core beside one other run, with the rest of the machine idle.

| channel netlist | drive deck | stress deck, 1.98 V | channel's decks | on 2 cores | on 8 cores |
|---|---|---|---|---|---|
| schematic | 25.3 to 26.4 s | 38.7 to 41.8 s | 38 processor minutes | 19 min | 5 min |
| extracted cells with capacitance, fingers merged | 25.7 to 26.7 s | 42.2 s | 38 processor minutes | 19 min | 5 min |
| extracted cells, flip switch with resistance | 265 s | 272 s at 1.62 V | 346 processor minutes | 173 min | 43 min |
| schematic, decks of commit 61b355c | 33.4 to 34.7 s | 54.2 to 57.5 s | 50 processor minutes | 25 min | 6 min |

- The projection takes 66 drive decks and 12 stress decks at the slowest time of each row, the idle decks at about 2 s each, and two workers that never wait. The run of the table at commit 6ff03b5 took 1,173 s for the channel's spec check, close to it.
- Since then the stress deck runs class-D mode as well, which adds 12 to 13% to it in pairs on this machine, and in those pairs this machine ran the same drive deck about 40% slower than in the pairs of the table, as the design notes "Channel" give in the section "The class-D stress run". The CI run at commit 9129a84 above took 1,248 s for the channel's spec check and 30 min 42 s in all, and one at commit d92eb26 took 1,418 s and 33 min 2 s. The runner's tests at commit 9129a84 brought the unit tests from 2 min 58 s to 3 min 47 s, most of it in the two tests that run the channel's drive deck, at three points in one and as two samples and a class-D half in the other.
- Earlier CI runs took 46 to 59 minutes, of which 35 to 42 went to the channel's spec check, at commits 61b355c, e6267a0 and 9baaa71 with the decks of the last row. Other simulations shared the machine during those runs, and the same decks took about 30% longer in our runs beside six others than in pairs on an otherwise idle machine.
- The extracted cells come from `signoff extract` with capacitance only, and `python3 -m spud.extraction` merges the fingers that Magic extracts one by one into instances with `m`. Without the merge the extracted drive deck took 53.7 to 67.0 s on the old decks.
- The drive deck keeps within the plan's 45 processor seconds with the extracted cells, and the stress deck within its 100 s. The extracted channel will also hold the H-bridge, capacitor 4's switches, the MiM units and its wiring, and stands on the pending list as planned:run:channel_extracted_deck_time until its decks are measured.
- With the flip switch's resistance the channel would not fit CI, on 2 cores or on 8. The plan extracts the channel with capacitance only and leaves the resistance to the flip switch's own sign-off.

