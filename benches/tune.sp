* FLOCCO tune bench: frequency and start-up from 1 to 32 uA

.include ../ip/flocco.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
iictl ictl vss dc 1u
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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(ictl) v(xdut.xcore.n1)

* Each run lasts 17 periods of a typical estimate, which leaves ten or more settled periods
* at slow_cold after the start-up. The step is a fixed share of that period, fine enough for
* the 0.5% agreement of the last eight periods at 1 uA.
foreach current 1 2 4 8 12 16 20 24 28 32
  alter iictl dc = {$current}u
  let period = 810n / $current + 12n
  let stop = 50n + 17 * period
  let step = period / 300
  tran $&step $&stop 0 $&step
  wrdata tune_{$current}u.txt v(vdd) v(pd) v(xdut.ck) v(ictl) v(xdut.xcore.n1)
  destroy all
end
.endc

.end
