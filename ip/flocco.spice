* FLOCCO top level
.include flocco_core.spice
.include flocco_out.spice
.include flocco_pd.spice
.include ../build/flocco_ready.spice

.subckt flocco vdd vss ictl pd clk ready
Xpd vdd vss pd ck ready pds track flocco_pd
Xcore vdd vss ictl pds track ck flocco_core
Xready vddl vss ckbuf rst_n gck rdy flocco_ready
Xout vdd vss pds ck gck rdy vddl rst_n ckbuf clk ready flocco_out
.ends flocco
