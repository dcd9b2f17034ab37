* FLOCCO wake bench: restart at 16 uA, masked cycles, settling and power

.param rail = {vdd}
.param control = 16u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 2.6 us holds 30 or more ring periods at slow_cold, where 16 uA gives about 12.8 MHz
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) v(xdut.xcore.join) i(vvdd) i(vsource)
tran 0.5n 2.6u 0 0.5n
wrdata wake.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) v(xdut.xcore.join) i(vvdd) i(vsource)
.endc

.end
