# Final netlist of the routed block, every instance with its supply pins
read_db $::env(FLOCCO_ODB)
write_verilog -include_pwr_gnd $::env(FLOCCO_NETLIST)
