* FLOCCO leak bench: supply current with pd high after a burst at 32 uA

.include ../ip/flocco.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
iictl ictl vss dc 32u
rsource ictl vss 10meg
csource ictl vss 1p

* pd from a kit buffer on its own supply, so that its current stays out of vdd
* The ring runs for 400 ns before pd rises again, because an operating point taken with pd
* high would hide any bias line that stays charged after a burst.
vpdsup pdsup vss {vdd}
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 400n 1)
xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f

.options reltol=1e-4 method=gear

* The window is the last 2 us of the run and opens 2 us after pd rises. At fast_hot the current
* has then fallen to within 5% of its value 10 us later, and what is left of the tail falls,
* so the short wait reads high rather than low. Gear integration, because trapezoidal
* ringing on the supply current is a hundred times the leakage itself.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) i(vvdd)
tran 1n 4.45u 0 1n
wrdata leak.txt v(vdd) v(pd) v(xdut.ck) i(vvdd)
.endc

.end
