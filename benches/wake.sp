* FLOCCO wake bench: restart at 16 uA, masked cycles, settling and power

.param rail = {vdd}
.param control = 16u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 41 periods of the tune bench's estimate, 2.6 us at 16 uA, hold 30 or more ring periods
* at slow_cold, which runs about a quarter slower than the estimate
.csparam stop = {50n + 41 * (0.81e-12 / control + 12n)}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) v(xdut.xcore.join) i(vvdd) i(vsource)
tran 0.5n $&stop 0 0.5n
wrdata wake.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) v(xdut.xcore.join) i(vvdd) i(vsource)
.endc

.end
