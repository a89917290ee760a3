PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS = build/netlist/flip_switch.spice build/netlist/flip_switch_bare.spice build/layout/flip_switch_sizes.tcl
LAYOUTS = build/gds/flip_switch.gds build/gds/flip_switch_bare.gds

.PHONY: all netlists layouts signoff test clean

all: signoff

# NETLISTS AND LAYOUT SIZES
netlists: $(NETLISTS)

$(NETLISTS) &: design/sizing.toml $(wildcard netlist/*.spice) $(wildcard spud/*.py)
	$(PYTHON) -m spud netlist

# LAYOUTS
layouts: $(LAYOUTS)

$(LAYOUTS) &: layout/flip_switch.tcl layout/devices.tcl build/layout/flip_switch_sizes.tcl
	$(MAGIC) layout/flip_switch.tcl

# SIGN-OFF
# Both end OPEN while their unmet rows stand on the pending list, and .ci/run
# judges the verdicts.
signoff: netlists layouts
	signoff run signoff/flip_switch.toml
	signoff run signoff/adiabatic_channel.toml

# TESTS
test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
