* FLOCCO wake bench at 1 uA: masked cycles and the logic clock's edges

.param rail = {vdd}
.param control = 1u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 14 us holds eleven ring periods after the first edge at slow_cold, where 1 uA gives
* about 0.87 MHz on the drawn core. The transistor sink (tsource = 1) delivers about a fifth
* less there and its 10 pF case settles later, so its record is 20 us. The step is held at
* 0.2 ns over the whole record, because with a 2 ns step the simulated counter loses its
* count between two edges.
.csparam stop = {14u + 6u * tsource}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(xdut.ckbuf) v(xdut.vddl) v(clk) v(ready) v(xdut.rst_n) v(xdut.xcore.join) i(vsource)
tran 0.2n $&stop 0 0.2n
wrdata wake_1u.txt v(vdd) v(pd) v(xdut.ck) v(xdut.ckbuf) v(xdut.vddl) v(clk) v(ready) v(xdut.rst_n) v(xdut.xcore.join) i(vsource)
.endc

.end
