* FLOCCO supply bench: frequency at both ends and the middle of the rail, 16 uA

.include ../ip/flocco.spice

* The rail is a parameter so that one macro runs at all three supplies. The bench sets
* no temperature, because the specification row runs it at -40, 27 and 125 C.
.param rail = {vdd}

* supplies
vvdd vdd 0 {rail}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
iictl ictl vss dc 16u
rsource ictl vss 10meg
csource ictl vss 1p

* pd from a kit buffer on its own supply, so that its current stays out of vdd
vpdsup pdsup vss {rail}
vpdin pdin vss pulse({rail} 0 50n 1n 1n 1 2)
xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f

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
