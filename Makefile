# ==============================================================================
# Makefile            Build, test and sign off the read amplifier
# ==============================================================================

PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := design/coa/coa.spice design/coa/coa_gm.spice
LAYOUT   := $(wildcard layout/*.tcl)

.PHONY: all netlist layout test signoff clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: netlist layout

netlist: $(NETLISTS)

layout: build/gds/coa.gds

build/gds/coa.gds: $(LAYOUT) $(NETLISTS)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/coa.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -n 40 build/layout/magic.log; exit 1; }
	test -s build/gds/coa.gds && test -s build/gds/coa_gm.gds

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/coa.toml

clean:
	rm -rf build
