# SPUD runner

## The design

The runner runs the channel's decks outside signoff, at the corners, points and mismatch samples that a row of the specification names. The optimiser and `make yield` stand on it, so it composes each deck as signoff does, keeps every finished job on disk at once and fails a job loudly rather than guess a figure.

A job is one ngspice process in batch mode with one thread, in its own folder. Jobs run on a local process pool with one worker per core that the process may use, or on a Dask distributed cluster. Figures come back through the bench's own post script, `python3 -m spud.drive` for the drive deck, as `name = value` lines.

| module | contents |
|---|---|
| spud/runner.py | reads signoff's configuration, builds the jobs, composes the decks, runs the pool and keeps the result file |
| spud/yields.py | the yield figures of a Monte Carlo run |
| spud/compare.py | the comparison of a run with signoff's figures |
| spud/raw.py | ngspice waveform and raw-file readers |
| spud/netlist.py | the SPICE netlist reader and flattener |

The package keeps three layers. spud/cli.py is on top. The runner, the yield figures, the comparison and the benches' post scripts (spud.drive, spud.stress) sit below it. The readers and the models (spud/raw.py, spud/netlist.py, spud/spec.py, spud/models.py) are at the bottom and import nothing above them. The raw-file reader and the netlist flattener came out of spud/stress.py for this, unchanged.

## Normal use

Each command reads signoff/adiabatic_channel.toml and the limits file it includes, so its corners, cells, benches and post scripts are the ones signoff runs. A row names the bench through its figure, the corners through its `corners` key (all six by default) and the points through its `at` table.

| command | what it runs |
|---|---|
| `spud sweep --row vflip_ratio` | one job per corner, each stepping the row's supply and temperature points inside one ngspice process |
| `spud sweep --per-point` | one job per point, each a fresh process |
| `spud montecarlo --row yield` | one job per mismatch sample at the row's corner, `--samples N` of them (the row's 40 by default) with seeds from `--first-seed` (1) |
| `spud yield FOLDER` | the yield figures of a Monte Carlo run folder |
| `spud compare FOLDER` | the run's figures against signoff's report folder, build/signoff/adiabatic_channel by default |
| `make yield` | 200 samples at ss_low, then the yield figures |

`--jobs N` sets the pool's size, `--run NAME` the run folder under build/runs, `--resume` goes on with an existing run folder, and `--scheduler ADDRESS` sends the jobs to a Dask scheduler that is already running.

Before a run starts the runner prints the number of jobs and points and the expected processor and wall time. It takes them from the processor seconds per point of the newest other run of the same bench deck, cells and post script. While it runs, tqdm draws a progress bar on a terminal.

### Run folder

| path | contents |
|---|---|
| build/runs/RUN/results.jsonl | one line per finished job, appended and synced as the job ends |
| build/runs/RUN/JOB/run.sp | the composed deck |
| build/runs/RUN/JOB/.spiceinit | ngspice's start-up file, the same settings as signoff's |
| build/runs/RUN/JOB/run.log | ngspice's output |
| build/runs/RUN/JOB/temp_T_vdd_V/ | the bench's measurement file and the post script's output, post.log |

A corner job is named after its corner, a per-point job after its corner and point, and a sample after its corner and seed, such as ss_low_sample_7.

| field of a record | meaning |
|---|---|
| job, corner, seed, mismatch | what ran |
| bench, bench_sha | the bench, and a hash of its deck, the cells, the project files they include and the post script |
| deck_sha | a hash of the composed deck and of every project file it includes, such as the cells and the bench inputs |
| status, error | done, or failed with the message |
| cpu_seconds | user and system time of ngspice and the post scripts |
| points | temperature, supply, folder and figures of each point, empty for a failed job |

## Composing a deck

The runner lays a deck out in signoff's order.

- The models are the lines of the process's section in the kit's sky130.lib.spice, with each include made absolute. A corner with a low or high RC swaps the section's nominal resistor and capacitor parameter files and its typical rescap files for the corner's own, which is what signoff's decks include. A sample sets MC_MM_SWITCH to 1.
- `.option seed=N` follows, the sample's seed, or 1 for a corner job as in signoff's corner runs.
- The temperature is a parameter, `.param temperature=T` with `.temp {temperature}`, and the supply is `.param vdd=V`.
- The cells' schematic netlists, the deck's netlist with $ROOT filled in, and then the control section once per point.

Each point's copy of the control section starts with `cd` into the point's folder, so that the deck's measurement file lands there. A point after the first sets the temperature and supply with `alterparam`, sets every parameter that the control section alters back to the deck's value (recycling for the drive deck) and calls `reset`.

We made the temperature a parameter because ngspice 45 re-applies the deck's `.temp` card at every `reset`. A literal `.temp -40` took a diode back to −40 C after `option temp=125` and `reset`, and `option temp` in the control section with no `.temp` card left the diode at 27 C. `alterparam temperature=125` with `.temp {temperature}` gave the diode's current at 125 C to all ten printed digits of a fresh deck at 125 C.

A deck that sets `.temp` or `.param vdd` itself is refused, because the runner sets both for each point. So is a deck without exactly one control section, or one whose control section alters a parameter that no `.param` line of the deck sets.

## Failures

A job fails on any of the following, and its record says which, with the job, its folder and the line.

- ngspice exits with a non-zero code, or its log has a line that starts with Error or Fatal, a time step too small or aborted simulations.
- A post script exits with a non-zero code.
- A line of post.log does not read as `name = value` with a finite number.
- A figure that a row of the configuration takes from the bench is missing.

A failed job is kept in the result file with status failed and no figures, so it never counts as a pass or a zero. `spud yield` and `spud compare` refuse a run that holds a failed job. `--resume` reruns failed jobs and skips done ones, and it stops with an error when a done job's deck has changed since it ran, in its own text or in a project file that it includes. The kit's model files are left out of that hash, because PDK_ROOT does not change under a run. A run folder that already holds a run is refused without `--resume`, so that two runs never mix.

A stopped run keeps every job that finished, because each record is written and synced as its job ends. A job that was running when the run stopped has no record and runs again on `--resume`.

## Against a second simulation

signoff's figures come from `signoff run signoff/adiabatic_channel.toml --only spec -j 4` on a clean clone of commit 2ad913b, whose netlists and benches this change leaves as they were. The runner's sweep and samples ran twice, during the work and again on a clean clone of commit f554082 with the committed runner, and both times gave the figures below.

### Corner sweep

`spud sweep --row vflip_ratio` ran the drive deck at the 24 points in six corner jobs (run sweep_drive). `spud compare` held every drive figure that signoff reports at those points, 145 in all (vflip_ratio, steady_state, charge_steady_state, charge_ratio, classd_excursion and efficiency_vs_equation at 24 points, and no_nonoverlap_charge_ratio at one), against signoff's spec/values.csv. Every one was equal to the seven digits that both print. The runner and signoff compose the same models, options, seed and start-up file. They differ in the runner's temperature parameter, and in the supply, the Monte Carlo switches and a hundred spare parameters that signoff repeats after the control section and the runner leaves out. None of these moved a printed digit.

A per-point sweep (run timing_per_point) gave the same 24 sets of figures as the corner sweep to the last digit, so no point depends on the points stepped before it in its process.

### Mismatch samples

`spud montecarlo --row yield` ran the row's 40 samples at ss_low, −40 C, 1.62 V with seeds 1 to 40 (run montecarlo_yield_40), and `spud compare` held them against signoff's 40 samples.

| figure | runner | signoff |
|---|---|---|
| passes | 40 of 40 | 40 of 40 |
| mean of pass_margin | 3.3926% | 3.3926% |
| deviation of pass_margin | 0.0850% | 0.0850% |

Every figure of every sample was equal to the seven digits that both print.

### Stepped points and repeated samples

Two unit tests hold these on the channel itself.

- The second point of an sf_low job, 125 C and 1.98 V after −40 C and 1.62 V, against a fresh process at that point. Every drive figure must agree within 0.1%, and all were equal.
- A sample at ss_low with seed 3, run twice, and its class-D half against a deck that runs the same sample in class-D mode from the start with no `reset`. All measured lines must be identical, and were. The seed in the deck fixes the mismatch draws through the mode change, which finding S5 of the plan's review asked for.

## Processor time

A corner job loads its models once and steps its points with `reset`, which re-parses the deck held in memory. In a probe with the channel and the ss_low models and a control section that ran nothing, ngspice took 0.81 s to load and 0.25 s for each `alterparam` and `reset`, against about 30 s for a drive point. The saving is therefore near 1% of a sweep, and the paired sweeps in the README's section "Runner and yield run" did not show it above the spread between runs. We keep the corner jobs, because they cost nothing and keep the models of a corner in one process.

On the clean clone of commit f554082, with the machine otherwise idle and eight workers, the corner sweep took 636.9 processor seconds for its 24 points and the 40 samples 1,185.7 s, about 26.5 and 29.6 s a point.

## Dask

`--scheduler ADDRESS` sends the same tasks to a Dask scheduler through `distributed.Client`, and the main process still writes the result file. The workers must see the same file system and import the same spud package. A unit test starts a LocalCluster with two worker processes on 127.0.0.1 and no dashboard, runs three corner jobs and two samples of a small divider deck on it, and requires the figures of the local pool.

## Not covered yet

- The runner takes each cell's schematic netlist from the configuration. When the channel is drawn, it needs the extracted netlist that signoff writes, and `make yield` has to run on it before planned:run:yield leaves the pending list.
- Only the drive bench has run through the runner. The idle bench has no post script, so the runner refuses it, and the stress bench has not been tried.
- The stop test sends SIGTERM to the runner alone. A Ctrl-C on a terminal also reaches the ngspice processes, whose jobs are then kept as failed and run again on `--resume`. We reasoned this through and did not test it.
- The Dask path has run only on a LocalCluster on this machine, never on a cluster of several machines.
