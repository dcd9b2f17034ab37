* FLOCCO leak bench: supply current with pd high after a burst at 32 uA

.param rail = {vdd}
.param control = 32u
.include macro.inc

* pd falls at 50 ns and rises again 400 ns later
* The ring runs before pd rises, because an operating point taken with pd
* high would hide any bias line that stays charged after a burst.
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 400n 1)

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
