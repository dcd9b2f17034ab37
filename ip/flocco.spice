* FLOCCO top level
.include flocco_core.spice
.include flocco_out.spice
.include ../build/flocco_ready.spice

.subckt flocco vdd vss ictl pd clk ready
Xcore vdd vss ictl pd ck flocco_core
Xready vddl vss ckbuf rst_n gck rdy flocco_ready
Xout vdd vss pd ck gck rdy vddl rst_n ckbuf clk ready flocco_out
.ends flocco
