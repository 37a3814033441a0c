# atslice_block: our row cells placed and routed beside kit cells on ihp-sg13g2.
# Run by `make block` from the project's root (atslice.block), which sets
# ATSLICE_ROOT, ATSLICE_NETLIST, ATSLICE_CELLS (our row cells),
# ATSLICE_VIEWS (the built LEF, Liberty and GDS), ATSLICE_TAP_PITCH and
# ATSLICE_END_TAP_PITCH (tap columns, in sites) and ATSLICE_VSUB_JOIN (the
# tap's VSUB-to-VSS wire).

export DESIGN_NAME = atslice_block
export DESIGN_NICKNAME = atslice_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ATSLICE_NETLIST)
export SDC_FILE = $(ATSLICE_ROOT)/flow/block/constraint.sdc

# our row cells
export ADDITIONAL_LEFS = $(foreach c,$(ATSLICE_CELLS),$(ATSLICE_VIEWS)/lef/$(c).lef)
export ADDITIONAL_GDS = $(foreach c,$(ATSLICE_CELLS),$(ATSLICE_VIEWS)/gds/$(c).gds)
export ADDITIONAL_SLOW_LIBS = $(ATSLICE_VIEWS)/lib/atslice_ss_1p08V_125C.lib
export ADDITIONAL_TYP_LIBS = $(ATSLICE_VIEWS)/lib/atslice_tt_1p20V_25C.lib

# the flow optimises at the slow corner, where the clock is specified
export LIB_FILES = $(SLOW_LIB_FILES)

# The core's corners lie on both track pitches (0.48 and 0.42 um) and, in y, on
# whole rows from the die's origin, where the floorplan snaps them: 154 sites by
# 20 rows. The platform's power ring needs about 17 um between core and die.
# TSDFF (52 sites) and TSDLY (39 sites) fit only the 60-site gaps between the
# taps of the inner rows, so the cells are kept to about half of the core
# before the taps. Fuller, legalising moves them far from where global
# placement put them.
export DIE_AREA = 0 0 114.24 113.4
export CORE_AREA = 20.16 18.9 94.08 94.5

# platform files that change for our cells, copied here, and our own steps
export PRE_FLOORPLAN_TCL = $(ATSLICE_ROOT)/flow/block/keep.tcl
export TAPCELL_TCL = $(ATSLICE_ROOT)/flow/block/tapcell.tcl
export PDN_TCL = $(ATSLICE_ROOT)/flow/block/pdn.tcl
export POST_PDN_TCL = $(ATSLICE_ROOT)/flow/block/vsub.tcl
export MAKE_TRACKS = $(ATSLICE_ROOT)/flow/block/make_tracks.tcl

# fill cells only; the platform's list also has decap cells, which this block
# does not need and which were not tried here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PLACE_DENSITY = 0.6
export USE_FILL = 1
export OR_SEED = 1
