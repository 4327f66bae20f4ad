SHELL := /bin/bash
ROOT := $(abspath .)
CELLS := $(sort $(basename $(notdir $(wildcard tcl/cells/*.tcl))))
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SOURCES := $(wildcard tcl/*.tcl tcl/cells/*.tcl tcl/sizes/*.tcl)

.PHONY: all cells schematics lib block update test pending signoff check template lock clean

CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS := $(CORNERS:%=build/lib/dasizer_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)
CHAR_JOBS ?= $(shell nproc)
BLOCK_JOBS ?= $(shell nproc)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/cfg_switchbox/base
BLOCK := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.spef

all: cells schematics lib block

# CELLS
# One Magic run draws every cell; it runs in build/magic so that Magic's
# scratch files stay out of the tree.
cells: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=build/gds/%.gds) &: $(SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/magic build/gds build/lef
	cd build/magic && DASIZER_OUT=$(ROOT)/build DASIZER_CELLS="$(CELLS)" \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/tcl/build.tcl > build.log 2>&1 \
		|| { tail -20 build.log; exit 1; }
	grep '^dasizer:' build/magic/build.log

schematics: $(SOURCES)
	tclsh tcl/schematic.tcl build/schematic $(CELLS)

# LIBERTY
# char/ extracts every cell with signoff extract and characterises the
# extracted netlists at the three corners, in a pool of CHAR_JOBS ngspice
# runs. It writes the Liberty files and the models with their specify block.
lib: $(LIBS) $(MODELS)

$(LIBS) $(MODELS) &: $(CELLS:%=build/gds/%.gds) $(wildcard char/*.tcl) signoff/dasizer.limits.toml
	tclsh char/char.tcl -jobs $(CHAR_JOBS) > build/char.log 2>&1 || { tail -20 build/char.log; exit 1; }
	grep '^char: wrote' build/char.log

# PROOF BLOCK
# ORFS places and routes block/cfg_switchbox.v with the cells just built,
# from the flow in FLOW_HOME, working in build/block. The flow's own lvs
# target is not run: signoff's routed check is the block's LVS.
block: $(BLOCK)

$(BLOCK) &: block/cfg_switchbox.v block/constraint.sdc block/config.mk block/keep.tcl block/pins.tcl $(LIBS) $(CELLS:%=build/gds/%.gds)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf build/block
	mkdir -p build/block
	cd build/block && env -u MAKEFLAGS -u MFLAGS TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(ROOT)/block/config.mk DASIZER_ROOT=$(ROOT) WORK_HOME=$(ROOT)/build/block \
		NUM_CORES=$(BLOCK_JOBS) > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
	ls $(BLOCK)

# Copies the built views over the committed ones, to be committed.
update: all
	cp build/lef/*.lef lef/
	cp build/schematic/*.cdl schematic/
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

template:
	$(PYTHON_EXE) tech/measure_kit.py

# CHECKS
test: all
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: all
	signoff run signoff/dasizer.toml

check: test pending signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
