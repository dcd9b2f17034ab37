# Final netlist of the routed ready logic, with the platform's CDL of the standard cells
read_db build/flow/results/sky130hd/flocco_ready/base/6_final.odb
write_cdl -include_fillers -masters $::env(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl build/macro/ready_final.cdl
