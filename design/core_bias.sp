* FLOCCO bias headroom against control current, pd low
.include ../build/design/corners/slow_cold.spice
.include ../ip/flocco_bias.spice

* supplies, pd held low and the wake-up window over, so the series switch is closed
vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vjoin join 0 {vdd}

* bias under test
iictl ictl 0 1u
* track high, the mirror's gate closed as while no pd request waits
xbias vdd 0 ictl pd pd_b vdd join diode vbp vbc flocco_bias

* one stage source into a node held at a typical trip point
xmain src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xcasc node vbc src vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
vnode node 0 0.6

.control
set num_threads=1
foreach i 1u 4u 16u 32u
  alter iictl dc = $i
  op
  let isrc = -i(vnode)
  let vsd_main = v(vdd) - v(src)
  let vsd_in = v(vdd) - v(xbias.inmid)
  let vdsat = @m.xmain.msky130_fd_pr__pfet_01v8[vdsat]
  echo "ictl $i"
  print v(vbp) v(vbc) v(ictl) isrc vsd_main vsd_in vdsat
end
.endc
.end
