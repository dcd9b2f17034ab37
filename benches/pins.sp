* FLOCCO pin bench: the pd input's thresholds and capacitance at 16 uA

.param rail = {vdd}
.param control = 16u
.include ../ip/flocco.spice

* supplies
vvdd vdd 0 {rail}
vvss vss 0 0

* control current, the ideal sink of the other benches
iictl ictl vss dc {control}
rsource ictl vss 10meg
csource ictl vss 1p

* pd ramps slowly from a stiff source, so that each receiver switches at its own threshold
* and the pin current is the charge of its gates. It falls over 1 us from 100 ns, stays
* low for 0.5 us and rises over 1 us.
vpd pdsource vss pwl(0 {rail} 100n {rail} 1.1u 0 1.6u 0 2.6u {rail} 3u {rail})
rpd pdsource pd 50

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f

.options reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.xcore.pd_b) v(xdut.rst_n) v(xdut.vddl) i(vpd)
tran 0.5n 3u 0 0.5n
wrdata pins.txt v(vdd) v(pd) v(xdut.xcore.pd_b) v(xdut.rst_n) v(xdut.vddl) i(vpd)
.endc

.end
