* Output stage and ready logic in pd, supply current at fast_hot
.include ../build/design/corners/fast_hot.spice
.include ../ip/flocco_out.spice
.include ../build/flocco_ready.spice
.include ../build/design/cells.spice

* supplies, stimulus cells on their own source
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vss vss 0 0

* pd high and ck low, each from a kit buffer
Xpdbuf aux vss vss aux aux pd sky130_fd_sc_hd__buf_2
Xckbuf vss vss vss aux aux ck sky130_fd_sc_hd__buf_2

* device under test, with the logic's rail current measured apart
Xout vdd vss pd ck gck rdy vddl rst_n ckbuf clk ready flocco_out
Vlogic vddl vddl_logic 0
Xready vddl_logic vss ckbuf rst_n gck rdy flocco_ready

Cclk clk vss 100f
Cready ready vss 20f

.control
set num_threads=1
save v(vddl) v(rst_n) v(clk) i(vdd) i(vlogic)
op
echo "op: vddl = $&v(vddl)  rst_n = $&v(rst_n)  clk = $&v(clk)"
tran 1n 2.1u 0 10n
meas tran idd avg i(vdd) from=100n to=2.1u
meas tran ilogic avg i(vlogic) from=100n to=2.1u
let out_na = -idd*1e9
let logic_na = ilogic*1e9
echo "flocco_out_idd_na = $&out_na"
echo "flocco_ready_rail_na = $&logic_na"
.endc
.end
