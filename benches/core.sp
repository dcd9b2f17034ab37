* FLOCCO core bench: settled frequency at 32 uA

.param rail = {vdd}
.param control = 32u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 14 periods of 50 ns after the start-up, the slowest that range_high allows
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck)
tran 0.1n 0.75u 0 0.1n
wrdata core.txt v(vdd) v(pd) v(xdut.ck)
.endc

.end
