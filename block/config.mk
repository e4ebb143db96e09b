# ORFS configuration of tarc_add8 on ihp-sg13g2. tarc block passes TARC_ROOT, the project's
# root, and reads every tarc view from build/, never from views/.

export DESIGN_NAME = tarc_add8
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(TARC_ROOT)/block/tarc_add8.v
export SDC_FILE      = $(TARC_ROOT)/block/constraint.sdc

# tarc cells: the double-height site, LEF, Liberty and GDS
export ADDITIONAL_SITES = tarc_DoubleSite
export ADDITIONAL_LEFS  = $(TARC_ROOT)/build/lef/tarc_site.lef \
                          $(filter-out %/tarc_site.lef,$(wildcard $(TARC_ROOT)/build/lef/tarc_*.lef))
export ADDITIONAL_LIBS  = $(TARC_ROOT)/build/lib/tarc_tt_1p20V_25C.lib
export ADDITIONAL_GDS   = $(TARC_ROOT)/build/cells.gds

# Corners for repair. tarc has no fast-corner Liberty yet, so its tt views stand in at the
# fast corner, which makes hold repair through tarc cells optimistic only in their favour.
export CORNERS = slow fast
export ADDITIONAL_TYP_LIBS  = $(TARC_ROOT)/build/lib/tarc_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(TARC_ROOT)/build/lib/tarc_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(TARC_ROOT)/build/lib/tarc_tt_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan: a 100 um core, which the platform's power ring needs, on the cells' grid
export DIE_AREA  = 0 0 144.48 144.48
export CORE_AREA = 20.16 20.16 124.32 124.32
export PLACE_DENSITY = 0.45
export PRE_FLOORPLAN_TCL = $(TARC_ROOT)/block/floorplan.tcl

# tracks and routing as the cells' pin grid wants them
export MAKE_TRACKS   = $(TARC_ROOT)/block/make_tracks.tcl
export FASTROUTE_TCL = $(TARC_ROOT)/block/fastroute.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells alone: decap cells break Metal1 spacing
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
