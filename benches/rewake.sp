* FLOCCO rewake bench: three wakes at 32 uA, from a long sleep and after bursts

.include ../ip/flocco.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
iictl ictl vss dc 32u
rsource ictl vss 10meg
csource ictl vss 1p

* pd from a kit buffer on its own supply
* Wake 1 starts from the operating point with vddl collapsed. Each burst runs long enough
* for the counter to reach its terminal count. The 10 ns sleep leaves vddl up, so only the
* reset can clear the count, and the 1 us sleep lets vddl collapse again.
vpdsup pdsup vss {vdd}
vpdin pdin vss pwl(0 {vdd} 50n {vdd} 51n 0 850n 0 851n {vdd} 860n {vdd} 861n 0
+ 1660n 0 1661n {vdd} 2660n {vdd} 2661n 0)
xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n) v(xdut.vddl)
tran 0.25n 3.46u 0 0.25n
wrdata rewake.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n) v(xdut.vddl)
.endc

.end
