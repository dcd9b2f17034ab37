# OpenROAD-flow-scripts configuration of flocco_ready on sky130hd
export DESIGN_NAME = flocco_ready
export PLATFORM    = sky130hd

FLOCCO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOCCO_FLOW)/../rtl/flocco_ready.sv)
export SDC_FILE      = $(FLOCCO_FLOW)/flocco_ready.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS hook reads this one
export FLOCCO_SDC    = $(SDC_FILE)

# Corners
# The macro runs from 1.71 to 1.89 V and -40 to 125 C. The slow corner is ss at -40 C and
# 1.60 V, the nearest listed voltage below 1.71 V, and slower than ss at 100 C. The fast
# corner is ff at 1.95 V and -40 C, which is about 6% faster than ff at 100 C on the
# kit's flops and buffers at this voltage, so it bounds hold over the whole range.
FLOCCO_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOCCO_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLOCCO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# Six rows of 36 sites, about 96% filled. At 34 sites the legaliser fails after the clock
# tree. The core's lower edge snaps to the row grid, so the signal pins on the bottom edge
# get one empty row below the core.
export DIE_AREA  = 0 0 17.48 19.72
export CORE_AREA = 0.46 2.72 17.02 19.04
export PLACE_DENSITY = 0.75

# Pins and power grid
# Signals route on met1 to met3 and the grid stops at met4, so that the macro's own wiring
# on met2 and met3 and its supply feeds on met4 can reach the block.
export IO_CONSTRAINTS        = $(FLOCCO_FLOW)/pins.tcl
export PDN_TCL               = $(FLOCCO_FLOW)/pdn.tcl
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met1
export PWR_NETS_VOLTAGES     = vddl 1.8
export GND_NETS_VOLTAGES     = vss 0.0

# Delay buffers
# Port buffering picks the kit's delay buffer by default, which would put about 0.6 ns
# of slow edge on gck, so it is kept out as in the project's own synthesis.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*

# Clock tree
# The tree has six buffers whatever the settings, two ahead of the clock gate and four to the
# registers. It runs on vddl, and its edge current adds to the rail's droop at the clk edges,
# so it gets the smaller clock buffers.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# Timing repair
# Hold is repaired with a margin, because the flow repairs on estimated parasitics and is
# judged on extracted ones. Repair after the tree runs in the hook, once the SDC has been
# read again with the tree built.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOCCO_FLOW)/post_cts.tcl

# Fill
# Gaps in the rows take decap cells where they fit, which add to the decoupling of vddl.
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
    sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

export NUM_CORES = 2
