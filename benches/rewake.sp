* FLOCCO rewake bench: three wakes at 32 uA, from a long sleep and after bursts

.param rail = {vdd}
.param control = 32u
.include macro.inc

* three releases of pd
* Wake 1 starts from the operating point with vddl collapsed. Each burst runs long enough
* for the counter to reach its terminal count. The 10 ns sleep leaves vddl up, so only the
* reset can clear the count, and the 1 us sleep lets vddl collapse again.
vpdin pdin vss pwl(0 {vdd} 50n {vdd} 51n 0 850n 0 851n {vdd} 860n {vdd} 861n 0
+ 1660n 0 1661n {vdd} 2660n {vdd} 2661n 0)

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n) v(xdut.vddl)
tran 0.25n 3.46u 0 0.25n
wrdata rewake.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n) v(xdut.vddl)
.endc

.end
