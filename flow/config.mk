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
# The core is larger than the cells need, because the platform's power grid needs
# 28.8 um for one pair of straps on met4 and on met5.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# Delay buffers
# Port buffering picks the kit's delay buffer by default, which would put about 0.6 ns
# of slow edge on gck, so it is kept out as in the project's own synthesis.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*

# Timing repair
# Hold is repaired with a margin, because the flow repairs on estimated parasitics and is
# judged on extracted ones. Repair after the tree runs in the hook, once the SDC has been
# read again with the tree built.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOCCO_FLOW)/post_cts.tcl

export NUM_CORES = 2
