PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS = build/netlist/flip_switch.spice build/netlist/flip_switch_bare.spice build/layout/flip_switch_sizes.tcl \
	build/netlist/nonoverlap_cell.spice build/layout/nonoverlap_cell_sizes.tcl \
	build/netlist/adiabatic_channel.spice build/layout/adiabatic_channel_sizes.tcl
BENCH_INPUTS = build/bench/channel_drive.spice build/bench/channel_stress_probes.spice
FLIP_SWITCH = build/gds/flip_switch.gds build/gds/flip_switch_bare.gds
NONOVERLAP = build/gds/nonoverlap_cell.gds
LAYOUTS = $(FLIP_SWITCH) $(NONOVERLAP)

.PHONY: all netlists benches layouts signoff yield test test-first test-second clean

all: signoff

# NETLISTS AND LAYOUT SIZES
netlists: $(NETLISTS)

$(NETLISTS) &: design/sizing.toml $(wildcard netlist/*.spice) $(wildcard spud/*.py)
	$(PYTHON) -m spud netlist

# BENCH INPUTS
# The channel's decks read the load, its timing and its start state from
# here, and the stress decks the nets that they save.
benches: $(BENCH_INPUTS)

$(BENCH_INPUTS) &: spec/channel.toml design/sizing.toml $(NETLISTS) $(wildcard spud/*.py)
	$(PYTHON) -m spud bench

# LAYOUTS
layouts: $(LAYOUTS)

$(FLIP_SWITCH) &: layout/flip_switch.tcl layout/devices.tcl build/layout/flip_switch_sizes.tcl
	$(MAGIC) layout/flip_switch.tcl

$(NONOVERLAP): layout/nonoverlap_cell.tcl layout/devices.tcl build/layout/nonoverlap_cell_sizes.tcl
	$(MAGIC) layout/nonoverlap_cell.tcl

# SIGN-OFF
# flip_switch and the channel end OPEN while their unmet rows stand on the
# pending list, and .ci/run judges the verdicts.
signoff: netlists benches layouts
	signoff run signoff/flip_switch.toml
	signoff run signoff/nonoverlap_cell.toml
	signoff run signoff/adiabatic_channel.toml

# YIELD
# 200 mismatch samples at ss_low through the runner, on the schematic until
# the channel is drawn, in build/runs/yield_schematic. A stopped run goes on
# where it stopped.
yield: netlists benches
	$(PYTHON) -m spud montecarlo --samples 200 --run yield_schematic --resume

# TESTS
# Two halves of about equal processor time run side by side, because most
# tests run one simulation at a time and CI has two cores.
TESTS_FIRST = tests/test_benches.py tests/test_drive.py tests/test_bench_inputs.py tests/test_faults.py tests/test_views.py \
	tests/test_runner_channel_point.py
TESTS_SECOND = $(filter-out $(TESTS_FIRST),$(wildcard tests/test_*.py))

test: netlists benches
	$(MAKE) --no-print-directory --output-sync=target -j 2 test-first test-second

test-first:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_FIRST)

test-second:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_SECOND)

clean:
	rm -rf build
