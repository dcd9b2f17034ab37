* FLOCCO tune bench: frequency and start-up from 1 to 32 uA

.param rail = {vdd}
.param control = 1u
.include macro.inc

* pd falls at 50 ns
vpdin pdin vss pulse({vdd} 0 50n 1n 1n 1 2)

.options reltol=1e-4

* stage 1's main device and cascode, shadowed
* Each copy sees its device's terminal voltages through unity-gain sources, so
* it gives the device's vdsat through the ramp without loading the core.
eshvbp shvbp 0 xdut.xcore.vbp 0 1
eshvbc shvbc 0 xdut.xcore.vbc 0 1
eshsrc shsrc 0 xdut.xcore.src1 0 1
eshn shn 0 xdut.xcore.n1 0 1
xshmain shsrc shvbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xshcasc shn shvbc shsrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(ictl) v(xdut.xcore.n1) v(xdut.xcore.b1) v(xdut.xcore.src1)
save @m.xshmain.msky130_fd_pr__pfet_01v8[vdsat] @m.xshcasc.msky130_fd_pr__pfet_01v8[vdsat]

* Each run lasts 17 periods of a typical estimate, which leaves ten or more settled periods
* at slow_cold after the start-up. The step is a fixed share of that period, fine enough for
* the 0.5% agreement of the last eight periods at 1 uA.
foreach current 1 2 4 8 12 16 20 24 28 32
  alter iictl dc = {$current}u
  let period = 810n / $current + 12n
  let stop = 50n + 17 * period
  let step = period / 300
  tran $&step $&stop 0 $&step
  let main_vdsat = @m.xshmain.msky130_fd_pr__pfet_01v8[vdsat]
  let casc_vdsat = @m.xshcasc.msky130_fd_pr__pfet_01v8[vdsat]
  wrdata tune_{$current}u.txt v(vdd) v(pd) v(xdut.ck) v(ictl) v(xdut.xcore.n1) v(xdut.xcore.b1) v(xdut.xcore.src1) main_vdsat casc_vdsat
  destroy all
end
.endc

.end
