# jigsaw_hv platform: the ringed 3.3 V cells of this library on IHP SG13G2, in the variables of an
# OpenROAD-flow-scripts platform. PLATFORM_DIR and ROOT are set by the including Makefile.

export PLATFORM = jigsaw_hv
export PROCESS = ihp-sg13g2

# TECHNOLOGY AND CELLS
export KIT_TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# the kit's, with only the vias whose upper pad meets its layer's AREA (python -m jigsaw.platform)
export TECH_LEF = $(ROOT)/build/platform/sg13g2_tech_router.lef
export SC_LEF = $(ROOT)/lef/jigsaw_hv_site.lef $(ROOT)/lef/HV_INV_X1.lef $(ROOT)/lef/HV_TAP.lef \
                $(ROOT)/lef/HV_FILL.lef $(ROOT)/lef/CMP42_X1.lef $(ROOT)/lef/BPC51_X1.lef \
                $(ROOT)/lef/HV_AND2_X1.lef $(ROOT)/lef/HV_BUF_X2.lef $(ROOT)/lef/HV_TIEHI.lef $(ROOT)/lef/HV_TIELO.lef
export TYP_LIB_FILES = $(ROOT)/lib/jigsaw_hv_tt_3p30V_25C.lib
export SLOW_LIB_FILES = $(ROOT)/lib/jigsaw_hv_ss_3p00V_125C.lib
export FAST_LIB_FILES = $(ROOT)/lib/jigsaw_hv_ff_3p60V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(ROOT)/build/gds/HV_INV_X1.gds $(ROOT)/build/gds/HV_TAP.gds $(ROOT)/build/gds/HV_FILL.gds \
                   $(ROOT)/build/gds/CMP42_X1.gds $(ROOT)/build/gds/BPC51_X1.gds $(ROOT)/build/gds/HV_AND2_X1.gds \
                   $(ROOT)/build/gds/HV_BUF_X2.gds $(ROOT)/build/gds/HV_TIEHI.gds $(ROOT)/build/gds/HV_TIELO.gds

# TIE AND BUFFER CELLS
export TIEHI_CELL_AND_PORT = HV_TIEHI HI
export TIELO_CELL_AND_PORT = HV_TIELO LO
export MIN_BUF_CELL_AND_PORTS = HV_BUF_X2 A X

# FLOORPLAN
export PLACE_SITE = jigsaw_hv
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

# PLACEMENT AND ROUTING
export FILL_CELLS = HV_FILL
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export DETAILED_ROUTE_END_ITERATION = 20

# EXTRACTION AND STREAM-OUT
# The kit's back end of line is unchanged, so its RC settings and extraction rules hold for these cells.
export SET_RC_TCL = $(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
export RCX_RULES = $(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
export GDS_LAYER_MAP = $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map
