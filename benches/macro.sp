* FLOCCO macro bench: the whole drawn macro waking at 16 uA

.param rail = {vdd}
.param control = 16u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 1.6 us holds 19 or more ring periods at slow_cold, where 16 uA gives about 12.8 MHz
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n)
tran 0.5n 1.6u 0 0.5n
wrdata macro.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n)
.endc

.end
