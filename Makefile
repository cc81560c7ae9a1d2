# gadmo build and sign-off

VENV = .venv
PYTHON = python3
GADMO = $(PYTHON) -m gadmo
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Put the project's environment first, also for the benches that signoff runs
export PATH := $(abspath $(VENV))/bin:$(PATH)
export OMP_NUM_THREADS = 1

.PHONY: all venv build prims sizing netlists check test clean probe-deadzone probe-tables sweep-tables schematic-bgr500 startup-study

# Build everything, then sign bgr500 off
all: venv
	$(MAKE) build
	signoff run signoff/bgr500.toml

# Python environment with the pinned packages
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

build: sizing prims netlists

# Layout primitives, always redrawn since a run takes seconds. The resistor array takes its unit length from the sizing.
prims: sizing
	$(GADMO) prim pnp-array --device pnp_05v5 --ratio 8 --pattern centroid --guard ring
	$(GADMO) prim res-array --device res_xhigh_po_0p35 --units 24 --interdigit R1,R2,R3 --dummies 2 \
		--sizing build/bgr500.sizing.json
	$(GADMO) prim res-array --device res_xhigh_po_1p41 --units 218 --interdigit R1:8,R2A:87,R2B:87,R3:36 --dummies 2 \
		--sizing build/bgr500.sizing.json --cell res_firstcut
	$(GADMO) prim mirror --device pfet_g5v0d10v5 --ratio 1:1:1 --cascode

# Sizing of bgr500 from the committed characterisation and sweep tables
sizing:
	mkdir -p build
	$(GADMO) size bgr500 --n 8 --iq 2u > build/bgr500.sizing.json

# LVS and simulation netlists of the schematics
netlists:
	$(GADMO) netlist xschem/pnp_array.sch
	$(GADMO) netlist xschem/res_array.sch
	$(GADMO) netlist xschem/res_firstcut.sch
	$(GADMO) netlist xschem/mirror.sch
	$(GADMO) netlist xschem/bgr500.sch

# Unit tests, every configuration whole, then the open items
check: venv
	$(MAKE) build
	$(MAKE) test
	@status=0; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "make: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Probe of the dead-zone sign at ss_cold, outside CI, with the header that signoff writes
probe-deadzone: build
	signoff sim signoff/bgr500.toml rings --corner ss_cold
	mkdir -p build/run/probe-deadzone
	cp build/signoff/bgr500.sim.rings/spec/rings/ss_cold/header.spice build/run/probe-deadzone/
	cp probes/deadzone_sign.sp build/run/probe-deadzone/
	cd build/run/probe-deadzone && ngspice -b deadzone_sign.sp > deadzone_sign.log 2>&1
	grep -E "^(imbalance|current)" build/run/probe-deadzone/deadzone_sign.log

# Characterisation tables that the sizing code reads, outside CI: run by hand and commit the tables
probe-tables: build
	$(PYTHON) probes/make_tables.py

# R2 count sweep of the bgr500 schematic at every corner, outside CI: run by hand and commit the table
sweep-tables: prims
	$(PYTHON) probes/r2_sweep.py

# Redraw the committed bgr500 schematic from the sizing, outside CI: run by hand and commit it
schematic-bgr500: sizing
	$(GADMO) schematic bgr500 --sizing build/bgr500.sizing.json --out xschem/bgr500.sch

# Start-up study of the core variants at every corner, outside CI: run by hand and commit the tables
startup-study: build
	$(PYTHON) probes/startup_study.py

# Mismatch sensitivity and Monte Carlo tables of the bgr500 schematic, outside CI: run by hand and commit the tables
.PHONY: mismatch-tables
mismatch-tables: build
	$(PYTHON) probes/mismatch_tables.py

# Compensation study of the bgr500 schematic, outside CI: run by hand and commit the report
.PHONY: loop-study
loop-study: build
	$(PYTHON) probes/loop_study.py

# Nodesets of the bgr500 decks from the op at tt, outside CI: run by hand after a change of the schematic
.PHONY: nodeset
nodeset: build
	$(PYTHON) probes/nodeset.py


# Output currents of the mirror example at tt, extracted and on its schematic, outside CI
.PHONY: mirror-ratio
mirror-ratio: build
	signoff sim probes/mirror_ratio.toml ratio --corner tt
	signoff sim probes/mirror_ratio.toml ratio --corner tt --schematic
