# Constraints of flocco_ready inside the FLOCCO macro
current_design flocco_ready

# Clock
# ck is timed at its shortest period and high phase in any wake-up run, with about a
# third in hand: 24.1 ns and 8.7 ns at fast_hot, 32 uA, on the core's schematic, which
# runs faster than the drawn core. The low phase bounds the clock gate's path.
set period 16.0
set high 5.6
create_clock -name ck -period $period -waveform [list 0 $high] [get_ports ck]
set_clock_uncertainty -setup 0.2 [get_clocks ck]
set_clock_uncertainty -hold 0.05 [get_clocks ck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks ck]
}

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# ck comes from the clock buffer and rst_n from the reset generator of the output
# stage, and each output drives one inverter there (a few fF with its wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports ck]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.005 [get_ports {gck rdy}]

# Reset
# rst_n is made from pd and released while the ring still stands, so it is asynchronous
# to ck. Its release is budgeted against ck for recovery (up to half a period after an
# edge) and removal (no earlier than 1 ns after one).
set_input_delay -clock ck -max [expr {0.5 * $period}] [get_ports rst_n]
set_input_delay -clock ck -min 1.0 [get_ports rst_n]

# Outputs
set_output_delay -clock ck -max [expr {0.2 * $period}] [get_ports {gck rdy}]
set_output_delay -clock ck -min 0.0 [get_ports {gck rdy}]
