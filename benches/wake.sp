* FLOCCO wake bench: restart at 16 uA, masked cycles, settling and power

.include ../ip/flocco.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
iictl ictl vss dc 16u
rsource ictl vss 10meg
csource ictl vss 1p

* pd from a kit buffer on its own supply, so that its current stays out of vdd
vpdsup pdsup vss {vdd}
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)
xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f

.options reltol=1e-4

* 2.6 us holds 30 or more ring periods at slow_cold, where 16 uA gives about 12.8 MHz
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) i(vvdd)
tran 0.5n 2.6u 0 0.5n
wrdata wake.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) i(vvdd)
.endc

.end
