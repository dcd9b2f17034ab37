* FLOCCO supply bench: frequency at both ends and the middle of the rail, 16 uA

* The rail is a parameter so that one macro runs at all three supplies. The bench sets
* no temperature, because the specification row runs it at -40, 27 and 125 C.
.param rail = {vdd}
.param control = 16u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({rail} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 1.12 us a rail holds 13 or more periods at slow_cold and -40 C, where 16 uA gives about 12.8 MHz
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck)

alterparam rail = {vdd_lo}
reset
tran 0.5n 1.12u 0 0.5n
wrdata supply_lo.txt v(vdd) v(pd) v(xdut.ck)
destroy all

alterparam rail = {(vdd_lo + vdd_hi) / 2}
reset
tran 0.5n 1.12u 0 0.5n
wrdata supply_mid.txt v(vdd) v(pd) v(xdut.ck)
destroy all

alterparam rail = {vdd_hi}
reset
tran 0.5n 1.12u 0 0.5n
wrdata supply_hi.txt v(vdd) v(pd) v(xdut.ck)
.endc

.end
