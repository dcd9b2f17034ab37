* FLOCCO mismatch bench: settled frequency of one sample at 16 uA

.param rail = {vdd}
.param control = 16u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* 14 typical periods of 63 ns, the shortest record that still leaves the extractor its ten
* periods after the start-up for a sample a few percent slow
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck)
tran 0.5n 0.93u 0 0.5n
wrdata mismatch.txt v(vdd) v(pd) v(xdut.ck)
.endc

.end
