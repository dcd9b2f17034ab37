* Ready logic held in reset on an ungated 1.89 V rail, supply current at fast_hot
.include ../build/design/corners/fast_hot.spice
.include ../build/flocco_ready.spice
.include ../build/design/cells.spice

Vrail vddl 0 {vdd}
Vaux aux 0 {vdd}
Vss vss 0 0

* reset asserted and ck low, each from a kit buffer
Xrstbuf vss vss vss aux aux rst_n sky130_fd_sc_hd__buf_2
Xckbuf vss vss vss aux aux ck sky130_fd_sc_hd__buf_2

Xready vddl vss ck rst_n gck rdy flocco_ready

.control
set num_threads=1
save i(vrail)
op
tran 1n 2.1u 0 10n
meas tran irail avg i(vrail) from=100n to=2.1u
let rail_na = -irail*1e9
echo "flocco_ready_ungated_na = $&rail_na"
.endc
.end
