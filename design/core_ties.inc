* FLOCCO core at 32 uA: the currents through the ties of the mirror, the bias and the ring
.include ../ip/flocco_core.spice
.include ../build/design/cells.spice

* supplies
vsup vdd 0 {vdd}
vlogic vdd_pd 0 {vdd}

* control current with its source impedance
iictl ictl 0 32u
rictl ictl 0 10meg
cictl ictl 0 1p

* pd from a kit buffer with 1 ns edges
vpdin pd_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xpdbuf pd_in 0 0 vdd_pd vdd_pd pd sky130_fd_sc_hd__buf_2

* track high, the mirror's gate closed as while no pd request waits
xcore vdd 0 ictl pd vdd ck flocco_core
xload1 ck 0 0 vdd vdd ckb1 sky130_fd_sc_hd__inv_1
xload2 ck 0 0 vdd vdd ckb2 sky130_fd_sc_hd__inv_1

.csparam vhalf={vdd/2}

.control
set num_threads=1
option reltol=1e-4
save v(ck) i(vsup)
save @m.xcore.xbias.xinmain.msky130_fd_pr__pfet_01v8[id] @m.xcore.xbias.xrepmain.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xbias.xreplica.msky130_fd_pr__pfet_01v8[id] @m.xcore.xbias.xrepsink.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xbias.xswitch.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xstage1.xmain.msky130_fd_pr__pfet_01v8[id] @m.xcore.xstage2.xmain.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xstage3.xmain.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xstage1.xreset.msky130_fd_pr__nfet_01v8[id] @m.xcore.xstage2.xreset.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xstage3.xreset.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xstage1.xtripn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xstage1.xoutn.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xstage2.xtripn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xstage2.xoutn.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xstage3.xtripn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xstage3.xoutn.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xstage1.xtripp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xstage1.xoutp.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xstage2.xtripp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xstage2.xoutp.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xstage3.xtripp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xstage3.xoutp.msky130_fd_pr__pfet_01v8[id]
tran 10p 1.2u 0 20p

* averages over whole ring periods, from the fifth to the twenty-fifth ck edge
meas tran tfirst when v(ck)=$&vhalf rise=5
meas tran tlast when v(ck)=$&vhalf rise=25
let mirror = abs(@m.xcore.xbias.xinmain.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xbias.xrepmain.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xstage1.xmain.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xstage2.xmain.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xstage3.xmain.msky130_fd_pr__pfet_01v8[id])
let replica = abs(@m.xcore.xbias.xreplica.msky130_fd_pr__pfet_01v8[id])
let sink = abs(@m.xcore.xbias.xrepsink.msky130_fd_pr__nfet_01v8[id])
let switch = abs(@m.xcore.xbias.xswitch.msky130_fd_pr__nfet_01v8[id])
let reset1 = abs(@m.xcore.xstage1.xreset.msky130_fd_pr__nfet_01v8[id])
let reset2 = abs(@m.xcore.xstage2.xreset.msky130_fd_pr__nfet_01v8[id])
let reset3 = abs(@m.xcore.xstage3.xreset.msky130_fd_pr__nfet_01v8[id])
let rail1 = reset1 + abs(@m.xcore.xstage1.xtripn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xstage1.xoutn.msky130_fd_pr__nfet_01v8[id])
let supply1 = abs(@m.xcore.xstage1.xtripp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xcore.xstage1.xoutp.msky130_fd_pr__pfet_01v8[id])
let supply2 = abs(@m.xcore.xstage2.xtripp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xcore.xstage2.xoutp.msky130_fd_pr__pfet_01v8[id])
let supply3 = abs(@m.xcore.xstage3.xtripp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xcore.xstage3.xoutp.msky130_fd_pr__pfet_01v8[id])
let supply = supply1 + supply2 + supply3
let feed = abs(@m.xcore.xbias.xrepmain.msky130_fd_pr__pfet_01v8[id])
let rail2 = reset2 + abs(@m.xcore.xstage2.xtripn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xstage2.xoutn.msky130_fd_pr__nfet_01v8[id])
let rail3 = reset3 + abs(@m.xcore.xstage3.xtripn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xstage3.xoutn.msky130_fd_pr__nfet_01v8[id])
let ring = rail1 + rail2 + rail3
let total = abs(i(vsup))
foreach name mirror feed replica sink switch reset1 reset2 reset3 rail1 rail2 rail3 supply ring total
  meas tran avg_$name avg $name from=tfirst to=tlast
  meas tran max_$name max $name from=tfirst to=tlast
end
meas tran rms_reset1 rms reset1 from=tfirst to=tlast
meas tran rms_ring rms ring from=tfirst to=tlast
.endc
