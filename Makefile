# ==============================================================================
# Makefile            Build, test and sign off the read amplifier
# ==============================================================================

PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := design/coa/coa.spice design/coa/coa_gm.spice
LAYOUT   := $(wildcard layout/*.tcl)

TABLES   := build/tables/index.json
ENVELOPE := build/tables/envelope.json
SIZING   := build/sizing/coa.json

.PHONY: all tables envelope-tables fault-sweep small-table size netlist check-sizing layout lef check-matching rc-study rc-spec picture \
        test signoff predict figures sizing-figures layout-figures gloop clean python-packages

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: tables size netlist layout

python-packages:
	$(PYTHON) -c "import pytest, scipy, matplotlib" 2> /dev/null \
	    || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest scipy matplotlib

# gm/ID tables of the three devices at the seven corners, one ngspice run
# for each device, length and corner, as many at a time as the cores that
# the process may use
tables: $(TABLES)

$(TABLES): recamp/gmid.py recamp/kit.py signoff/coa.limits.toml | python-packages
	$(PYTHON) -m recamp tables --out build/tables

# The lvt tables at sf and fs, 85 C, the hot skewed corners of the envelope,
# which only the sweep of the M10 fault reads (36 ngspice runs, about a
# minute on three cores)
envelope-tables: $(ENVELOPE)

$(ENVELOPE): recamp/gmid.py recamp/kit.py | python-packages
	$(PYTHON) -m recamp tables --envelope --out build/tables

# The small table of the unit tests, committed in tests/cases/gmid
small-table: | python-packages
	$(PYTHON) -m recamp tables --small --out tests/cases/gmid

# Sizing of coa from the budgets and the tables, then the netlists and the
# layout from that one sizing. The tables are only needed to exist, so a
# copy of the project with fresh file times does not sweep them again.
size: $(SIZING)

$(SIZING): recamp/design.py recamp/equations.py recamp/gmid.py recamp/kit.py recamp/placement.py \
          | $(TABLES)
	$(PYTHON) -m recamp size --out $(SIZING)

netlist: $(NETLISTS)

$(NETLISTS) &: $(SIZING)
	$(PYTHON) -m recamp netlist --sizing $(SIZING)

# The sizer's check of the loop gain at zero bias, both halves coupled
check-sizing: $(SIZING)
	$(PYTHON) -m recamp check --sizing $(SIZING)

# Coupled G at zero bias with M10 at 1.1 to 3 times its fingers, at every
# locked corner and the hot skewed points of the envelope; with RUN set the
# table is written to doc/coa_m10_sweep.rst as well
fault-sweep: $(SIZING) | $(TABLES) $(ENVELOPE)
	$(PYTHON) -m recamp fault-sweep --sizing $(SIZING) \
	    $(if $(RUN),--rst doc/coa_m10_sweep.rst --run "$(RUN)")

# The layout writes the GDS of both cells and the LEF of coa into build/;
# make lef copies the LEF to lef/, where signoff's rebuilt check compares it
# with the one just built.
layout: build/gds/coa.gds

build/gds/coa.gds: $(LAYOUT) $(SIZING)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/coa.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -n 40 build/layout/magic.log; exit 1; }
	test -s build/gds/coa.gds && test -s build/gds/coa_gm.gds && test -s build/lef/coa.lef
	grep '^layout: coa' build/layout/magic.log | grep um2

lef: layout
	mkdir -p lef
	cp build/lef/coa.lef lef/coa.lef

# Common-centroid check of the matched groups on the built GDS, with the
# number of groups drawn in each file (recamp.placement: five in coa, two
# in coa_gm, which coa holds)
check-matching: layout
	$(PYTHON) tools/check_matching.py build/gds/coa.gds:7 build/gds/coa_gm.gds:2

# Extraction with wire resistance, and the resistance of the return node
# from the buffer's output fingers (MV10, gate y) to the sources of M6 (gate
# g5) and M8 (gate g7); not part of CI (doc/coa_layout.rst, section 5)
rc-study: layout
	signoff run signoff/coa.toml -D extraction=rc --only pex
	$(PYTHON) tools/wire_resistance.py build/signoff/coa/netlists/coa.spice vr --to y:nfet \
	    --from g5:nfet --from g7:pfet

# Every row of the specification on the netlist with wire resistance, with
# the KLU solver; a study that takes hours, outside the CI
rc-spec: layout
	signoff run signoff/coa.toml -D extraction=rc -D solver=klu --only spec

# The picture of the layout in doc/
picture: layout
	$(PYTHON) tools/render_layout.py build/gds/coa.gds doc/coa_layout.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: python-packages
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/coa.toml

# The sizer's predictions against ngspice on the generated netlist, after a
# sign-off run whose 50 mismatch samples at tt give the offset sigma. RUN
# names that run in the report; misses are listed and do not fail.
JOBS ?= $(shell nproc)
predict: $(SIZING)
	$(PYTHON) -m recamp predict --sizing $(SIZING) --jobs $(JOBS) --run "$(RUN)"

# Loop-break gains of the schematic at the seven corners (benches/gloop.sp)
gloop: $(NETLISTS)
	$(PYTHON) tools/loopgain.py

# The run that made build/signoff/coa is named in RUN, for example
# make figures RUN="signoff run signoff/coa.toml at commit abc1234". The first
# cut's figures beside them are kept in doc/data, because its commit no longer
# builds the present design.
FIRST_CUT     := doc/data/coa_first_cut_values.csv
FIRST_CUT_RUN := signoff run signoff/coa.toml of the first cut (commit aaba6af with the lock and simulator settings of commit 0f7e96f)
FIGURE_ROWS   := iq,rin_max,rin_positive,ai_dc,pm,offset_systematic,cmrr,startup_ripple,startup_settled,startup_drift,servo_range,servo_drive,pattern_rin,pattern_offset,zin_passive,vr_rout_dc,vr_rout_1meg,vr_rout_10meg

# The sizing report's figures beside the hand-sized servo design's, from the
# sign-off run of commit a83ff87 kept in doc/data
HAND      := doc/data/coa_hand_values.csv
HAND_RUN  := signoff run signoff/coa.toml of the hand-sized servo design (commit a83ff87, run again on 2026-12-20)

# The layout report's figures beside those of the row layout before it, from
# the sign-off run of commit e8fd80a kept in doc/data
ROW_LAYOUT     := doc/data/coa_row_layout_values.csv
ROW_LAYOUT_RUN := signoff run signoff/coa.toml of the row layout (commit e8fd80a, 2026-12-20)
SAMPLE_ROWS    := offset_3sigma,offset_3sigma_corners,rin_positive_mc,rin_positive_mc_corners,rin_max_mc,rin_max_mc_corners,iq_mc,iq_mc_corners

layout-figures:
	test -n "$(RUN)"
	$(PYTHON) tools/spec_table.py build/signoff/coa/spec/values.csv --run "$(RUN)" \
	    --before $(ROW_LAYOUT) --before-run "$(ROW_LAYOUT_RUN)" --rows $(FIGURE_ROWS) \
	    --samples $(SAMPLE_ROWS) > doc/coa_layout_figures.rst

sizing-figures:
	test -n "$(RUN)"
	$(PYTHON) tools/spec_table.py build/signoff/coa/spec/values.csv --run "$(RUN)" \
	    --before $(HAND) --before-run "$(HAND_RUN)" --rows $(FIGURE_ROWS) \
	    > doc/coa_sizing_figures.rst

figures:
	test -n "$(RUN)"
	$(PYTHON) tools/spec_table.py build/signoff/coa/spec/values.csv --run "$(RUN)" \
	    --before $(FIRST_CUT) --before-run "$(FIRST_CUT_RUN)" --rows $(FIGURE_ROWS) \
	    > doc/coa_servo_figures.rst

clean:
	rm -rf build
