SHELL := /bin/bash
ROOT := $(abspath .)
CELLS := $(sort $(basename $(notdir $(wildcard tcl/cells/*.tcl))))
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SOURCES := $(wildcard tcl/*.tcl tcl/cells/*.tcl tcl/sizes/*.tcl)

.PHONY: all cells schematics lib update test pending signoff check template lock clean

CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS := $(CORNERS:%=build/lib/dasizer_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)
CHAR_JOBS ?= $(shell nproc)

all: cells schematics lib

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
