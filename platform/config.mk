# iffy-taps ORFS platform. Set PLATFORM_DIR to this folder in a design config.
# Every name and number of the row (site, tap, fill, buffer, library files)
# comes from lib/template.tcl and lib/catalog.tcl through $(IFFY_GEN)/iffy.mk,
# which lib/route.tcl writes into the run folder with the generated tech LEF
# and KLayout tech file; nothing of the template is restated here.
ifeq ($(IFFY_GEN),)
  $(error IFFY_GEN is not set: run the flow through lib/route.tcl (tclsh iffy.tcl struct ...))
endif
include $(IFFY_GEN)/iffy.mk

export PROCESS = 130

export TECH_LEF  = $(IFFY_GEN)/iffy_tech.lef
export SC_LEF    = $(IFFY_LEF)
export LIB_FILES = $(IFFY_LIB) $(ADDITIONAL_LIBS)
export GDS_FILES = $(IFFY_GDS) $(ADDITIONAL_GDS)

export PLACE_SITE    = $(IFFY_SITE)
export TAP_CELL_NAME = $(IFFY_TAP)
export FILL_CELLS    = $(IFFY_FILL)
export MIN_BUF_CELL_AND_PORTS = $(IFFY_BUF)
export ABC_DRIVER_CELL = $(firstword $(IFFY_BUF))
export DONT_USE_CELLS +=
# constants: the tie's HI and LO (synthesis maps 1 and 0 onto them)
export TIEHI_CELL_AND_PORT = $(IFFY_TIEHI)
export TIELO_CELL_AND_PORT = $(IFFY_TIELO)
# the floorplan's repair_tie_fanout stays off: the structures come as
# structural netlists (SYNTH_NETLIST_FILES), each tie placed as written
export SKIP_REPAIR_TIE_FANOUT = 1

export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL     = $(PLATFORM_DIR)/pdn.tcl
export SET_RC_TCL  = $(PLATFORM_DIR)/setRC.tcl
# make_tracks.tcl in this folder is picked up by the floorplan step

export IO_PLACER_H = met3
export IO_PLACER_V = met2
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER ?= met4

export PLACE_DENSITY ?= 0.30

export KLAYOUT_TECH_FILE = $(IFFY_GEN)/iffy.lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
