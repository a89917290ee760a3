PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS = build/netlist/flip_switch.spice build/netlist/flip_switch_bare.spice build/layout/flip_switch_sizes.tcl \
	build/netlist/nonoverlap_cell.spice build/layout/nonoverlap_cell_sizes.tcl
FLIP_SWITCH = build/gds/flip_switch.gds build/gds/flip_switch_bare.gds
NONOVERLAP = build/gds/nonoverlap_cell.gds
LAYOUTS = $(FLIP_SWITCH) $(NONOVERLAP)

.PHONY: all netlists layouts signoff test clean

all: signoff

# NETLISTS AND LAYOUT SIZES
netlists: $(NETLISTS)

$(NETLISTS) &: design/sizing.toml $(wildcard netlist/*.spice) $(wildcard spud/*.py)
	$(PYTHON) -m spud netlist

# LAYOUTS
layouts: $(LAYOUTS)

$(FLIP_SWITCH) &: layout/flip_switch.tcl layout/devices.tcl build/layout/flip_switch_sizes.tcl
	$(MAGIC) layout/flip_switch.tcl

$(NONOVERLAP): layout/nonoverlap_cell.tcl layout/devices.tcl build/layout/nonoverlap_cell_sizes.tcl
	$(MAGIC) layout/nonoverlap_cell.tcl

# SIGN-OFF
# flip_switch and the channel end OPEN while their unmet rows stand on the
# pending list, and .ci/run judges the verdicts.
signoff: netlists layouts
	signoff run signoff/flip_switch.toml
	signoff run signoff/nonoverlap_cell.toml
	signoff run signoff/adiabatic_channel.toml

# TESTS
test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
