# cfg_switchbox through ORFS on the ihp-sg13g2 platform. The Makefile's
# target block runs the flow from $(FLOW_HOME) in build/block and passes
# DASIZER_ROOT, the project's root.

export DESIGN_NAME = cfg_switchbox
export DESIGN_NICKNAME = cfg_switchbox
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DASIZER_ROOT)/block/cfg_switchbox.v
export SDC_FILE = $(DASIZER_ROOT)/block/constraint.sdc

# CELLS
# The platform reads the three corner lists, never ADDITIONAL_LIBS.
export ADDITIONAL_LEFS = $(wildcard $(DASIZER_ROOT)/build/lef/*.lef)
export ADDITIONAL_GDS = $(wildcard $(DASIZER_ROOT)/build/gds/*.gds)
export ADDITIONAL_TYP_LIBS = $(DASIZER_ROOT)/build/lib/dasizer_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(DASIZER_ROOT)/build/lib/dasizer_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(DASIZER_ROOT)/build/lib/dasizer_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Global placement would remove rbuf_2 as a buffer; block/keep.tcl keeps
# it, after the power grid has connected its supply pins.
export PRE_GLOBAL_PLACE_TCL = $(DASIZER_ROOT)/block/keep.tcl

# Fill cells only: the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN
# The kit's power ring wants a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35
export IO_CONSTRAINTS = $(DASIZER_ROOT)/block/pins.tcl

export OR_SEED = 1
