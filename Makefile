# Builds the gm/ID tables, the sizing and the primitives from source and signs them off;
# `make test` runs the tests.
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVES := build/primitives
GMID := build/gmid
SIZING := build/sizing
CORRELATOR := build/correlator
MODEL := build/model
RC_NETLIST := build/extracted/correlator_rc.spice
# supplies that our rc extraction meshes too, e.g. "VSS VDD"; none by default
RC_SUPPLIES ?=
JOBS ?= $(shell nproc)
# what the primitives and the block are written from; a stamp older than any of these is rebuilt
SOURCES := $(shell find mazetta -name '*.py' -o -name '*.toml' -o -name '*.tcl')

.PHONY: all mc venv gmid sizing resize renew-views datasheet renew-datasheet model renew-model check-model primitives correlator rc-extract check-wiring check-rings check-composition temperature-study temperature-correlation signoff signoff-primitives signoff-correlator test studies clean

all: sizing rc-extract signoff check-wiring check-rings check-composition temperature-study check-model datasheet

# The project itself is not installed into the environment: every command runs from the
# project root, so a patched copy of the tree (a planted fault) runs its own sources.
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

venv: $(VENV)/done

# gm/ID tables: one ngspice run per device family and corner, JOBS at a time
$(GMID)/done: $(VENV)/done $(wildcard mazetta/gmid/*.py)
	$(PY) -m mazetta.gmid --out $(GMID) --jobs $(JOBS)
	touch $@

gmid: $(GMID)/done

# the sizing record and doc/sizing.rst, written under build/; a test holds the committed copies equal
sizing: gmid
	$(PY) -m mazetta.sizing --tables $(GMID) --record $(SIZING)/record.toml --doc $(SIZING)/sizing.rst --jobs $(JOBS)

# rewrite the committed record and document after a change to the sizing
resize: sizing
	cp $(SIZING)/record.toml mazetta/sizing/record.toml
	cp $(SIZING)/sizing.rst doc/sizing.rst

primitives: venv
	$(PY) -m mazetta.primitives --out $(PRIMITIVES)
	mkdir -p $(PRIMITIVES)/lef
	for cell in $$($(PY) -m mazetta.primitives --list); do \
	  CELL=$$cell GDS=$(PRIMITIVES)/gds/$$cell.gds LEF=$(PRIMITIVES)/lef/$$cell.lef \
	    magic -dnull -noconsole -rcfile $(MAGICRC) mazetta/primitives/lef.tcl > $(PRIMITIVES)/lef/$$cell.log 2>&1; \
	  grep -q "MACRO $$cell" $(PRIMITIVES)/lef/$$cell.lef || { cat $(PRIMITIVES)/lef/$$cell.log; exit 1; }; \
	done
	touch $(PRIMITIVES)/done

# `make primitives` and `make correlator` always rebuild, as a planted fault needs; the targets that
# only read the build go by these stamps, so one CI run draws each layout once
$(PRIMITIVES)/done: $(VENV)/done $(SOURCES)
	$(MAKE) --no-print-directory primitives

$(CORRELATOR)/done: $(VENV)/done $(SOURCES)
	$(MAKE) --no-print-directory correlator

# the correlator's cell list, schematic netlist, layout and LEF, from the sizing record
correlator: venv
	$(PY) -m mazetta.blocks.correlator --out $(CORRELATOR)
	CELL=correlator GDS=$(CORRELATOR)/correlator.gds LEF=$(CORRELATOR)/correlator.lef \
	  magic -dnull -noconsole -rcfile $(MAGICRC) mazetta/primitives/lef.tcl > $(CORRELATOR)/lef.log 2>&1
	grep -q "MACRO correlator" $(CORRELATOR)/correlator.lef || { cat $(CORRELATOR)/lef.log; exit 1; }
	touch $(CORRELATOR)/done

# our own extraction of the correlator with wiring resistance on every net but the supplies not in
# RC_SUPPLIES, reduced, each net's capacitance held to signoff's capacitance-only netlist of the same layout
rc-extract: $(CORRELATOR)/done
	signoff extract -D extracted= signoff/correlator.toml correlator
	$(PY) -m mazetta.extraction.rc --gds $(CORRELATOR)/correlator.gds --cell correlator --magicrc $(MAGICRC) \
	  --reference build/extracted/correlator.spice --out build/extracted/correlator_mesh.spice --work build/rcx/correlator \
	  $(if $(strip $(RC_SUPPLIES)),--mesh-supplies $(RC_SUPPLIES))
	$(PY) -m mazetta.extraction.reduce build/extracted/correlator_mesh.spice $(RC_NETLIST) \
	  $(if $(strip $(RC_SUPPLIES)),--supplies $(RC_SUPPLIES))
	$(PY) -m mazetta.checks.net_capacitance $(RC_NETLIST) --reference build/extracted/correlator.spice

# `make rc-extract` always extracts, as a planted fault needs; the targets that only read the
# netlist go by its date
$(RC_NETLIST): $(CORRELATOR)/done
	$(MAKE) --no-print-directory rc-extract

# the Verilog-A model, compiled by OpenVAF; its tracking of the last sign-off run, and its defaults
# held to that run's tt figures
$(MODEL)/correlator.osdi: models/correlator.va models/correlator_tt.vams
	mkdir -p $(MODEL)
	openvaf models/correlator.va -o $@

model: $(MODEL)/correlator.osdi

check-model: venv model
	$(PY) -m mazetta.views.model_runs --osdi $(MODEL)/correlator.osdi --signoff build/signoff/correlator \
	  --limits signoff/correlator.limits.toml --out $(MODEL)
	$(PY) -m mazetta.checks.model_tracking --signoff build/signoff/correlator --model $(MODEL)/figures.json \
	  --limits signoff/correlator.limits.toml --pending signoff/pending
	$(PY) -m mazetta.views.model_defaults --signoff build/signoff/correlator --out $(MODEL)/correlator_tt.vams
	diff -u models/correlator_tt.vams $(MODEL)/correlator_tt.vams

# rewrite the model's committed defaults from the last sign-off run
renew-model: venv
	$(PY) -m mazetta.views.model_defaults --signoff build/signoff/correlator --out models/correlator_tt.vams

# the datasheet from the last sign-off run; fails when the committed one differs
datasheet: venv
	$(PY) -m mazetta.views.datasheet --out build/datasheet/datasheet.md
	diff -u doc/datasheet.md build/datasheet/datasheet.md

# rewrite the committed datasheet and its plots from the last sign-off run
renew-datasheet: venv
	$(PY) benches/correlation_plot.py --out doc/correlation.svg
	$(PY) benches/trim_plot.py --out doc/trim.svg
	$(PY) -m mazetta.views.datasheet --out doc/datasheet.md

# rewrite the committed hand-over views after a change to the layout
renew-views: correlator
	cp $(CORRELATOR)/correlator.lef views/correlator.lef

# guard rings around every placed matched primitive, in every built GDS
check-rings: $(PRIMITIVES)/done $(CORRELATOR)/done
	$(PY) -m mazetta.checks.rings $(PRIMITIVES)/gds/*.gds
	$(PY) -m mazetta.checks.rings --cells $(CORRELATOR)/cells.toml $(CORRELATOR)/correlator.gds

# the extracted wiring on each output of the block, from the netlist that sign-off judges
check-wiring: $(RC_NETLIST)
	$(PY) -m mazetta.checks.output_wiring $(RC_NETLIST) --pending signoff/pending

# the block's top cell draws only routing, vias and labels around primitive instances
check-composition: $(CORRELATOR)/done
	$(PY) -m mazetta.checks.composition $(CORRELATOR)/correlator.gds --cells $(CORRELATOR)/cells.toml

# the loads' temperature coefficient at the hot and cold corners, on our own rc netlist; 20 offset
# samples at each corner where sign-off runs 40, for the time CI has
temperature-study: $(RC_NETLIST)
	$(PY) -m mazetta.studies.temperature --netlist $(RC_NETLIST) \
	  --limits signoff/correlator.limits.toml --pending signoff/pending \
	  --bench static=benches/static.sp --bench small_signal=benches/small_signal.sp \
	  --bench large_signal=benches/large_signal.sp \
	  --post static="$(PY) benches/static_post.py" \
	  --command offset="$(PY) -m mazetta.calibration" --sample-corners ss_hot_rclow,ss_cold_rchigh --samples 20 \
	  --out build/studies/temperature --report build/studies/temperature/temperature_study.rst --jobs $(JOBS)

# the correlation bench with the loads' temperature coefficient at the hot and cold corners, on our
# own rc netlist; outside CI, for its eight runs of 12 to 14 minutes each on 2026-12-21
temperature-correlation: $(RC_NETLIST)
	$(PY) -m mazetta.studies.temperature --netlist $(RC_NETLIST) \
	  --limits signoff/correlator.limits.toml --pending signoff/pending \
	  --bench correlation=benches/correlation.sp --post correlation="$(PY) benches/correlation_post.py" \
	  --out build/studies/temperature_correlation \
	  --report build/studies/temperature_correlation/temperature_study.rst --jobs $(JOBS)

# the offset bench over 500 mismatch samples at tt on our own rc netlist, with its report
mc: $(RC_NETLIST)
	$(PY) -m mazetta.calibration.mc --netlist $(RC_NETLIST) --samples 500 --jobs $(JOBS) \
	  --out build/mc --report build/mc/report.rst

signoff: signoff-primitives signoff-correlator

signoff-primitives: $(PRIMITIVES)/done
	signoff run signoff/primitives.toml

signoff-correlator: $(RC_NETLIST)
	signoff run signoff/correlator.toml

# tests in parallel, one ngspice thread each; the long ones start first (tests/conftest.py)
test: venv gmid
	$(PY) -m pytest -q -rx -n $(JOBS) tests

# design studies; each writes its report under build/studies
studies: venv
	$(PY) -m mazetta.studies.res_tempco --out build/studies/res_tempco

clean:
	rm -rf build
