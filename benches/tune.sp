* FLOCCO tune bench: frequency and start-up from 1 to 32 uA

.param rail = {vdd}
.param control = 1u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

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
