* FLOCCO whole macro at 32 uA with pd raised inside the high phase of clk, typical corner
.include ../build/design/corners/typical.spice
.include ../build/design/cells.spice

.param rail = {vdd}
.param control = 32u
.param tsleep = 2u
.include ../benches/macro.inc

* pd falls at 50 ns and rises at tsleep, with the 1 ns input edges of the benches
vpdin pdin vss pwl(0 {vdd} 50n {vdd} 51n 0 {tsleep} 0 {tsleep + 1n} {vdd})

.options reltol=1e-4

* The first run finds a settled clk edge after 800 ns, and each later run raises pd at an
* offset from it. The offset is set at the buffer input, so design/sleep_high_phase.py reads
* the true one at the pin from the records, in the folder where the deck ran.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(clk) v(xdut.ck)
tran 0.1n 900n 0 0.1n
let half = v(vdd)[0] / 2
meas tran tclk when v(clk)=half rise=1 from=800n
set base = "$&tclk"
foreach offset -1n 0 0.5n 1n 2n 4n 8n
  let start = $base + $offset - 0.5n
  alterparam tsleep = $&start
  reset
  tran 0.1n 900n 0 0.1n
  wrdata high_phase_$offset v(vdd) v(pd) v(clk) v(xdut.ck)
end
.endc
.end
