* FLOCCO core supply current in pd after a run at 32 uA
.include ../build/design/corners/fast_hot.spice
.include ../ip/flocco_core.spice
.include ../build/design/cells.spice

.param ictl=32u
.param tpd=100n
.param tstop_run=700n

* supplies
vsup vdd 0 {vdd}
vlogic vdd_pd 0 {vdd}

* control current with its source impedance
iictl ictl 0 {ictl}
rictl ictl 0 10meg
cictl ictl 0 1p

* pd falls, runs, then rises again
vpdin pd_in 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {tstop_run} 0 {tstop_run+1n} {vdd})
xpdbuf pd_in 0 0 vdd_pd vdd_pd pd sky130_fd_sc_hd__buf_2

* track high, the mirror's gate closed as while no pd request waits
xcore vdd 0 ictl pd vdd ck flocco_core

* next stage load
xload1 ck 0 0 vdd vdd ckb1 sky130_fd_sc_hd__inv_1
xload2 ck 0 0 vdd vdd ckb2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* Gear integration, because trapezoidal steps ring in the supply current
option method=gear reltol=1e-4
save v(ck) v(xcore.vbp) v(xcore.vbc) v(ictl) i(vsup) i(vlogic)
op
print i(vsup)
tran 50p 20.7u 0 2n
meas tran idd_1u avg i(vsup) from=1.7u to=3.7u
meas tran idd_5u avg i(vsup) from=5.7u to=7.7u
meas tran idd_18u avg i(vsup) from=18.7u to=20.7u
meas tran vbp_end find v(xcore.vbp) at=20.7u
wrdata leak.txt v(xcore.vbp) v(xcore.vbc) i(vsup)
.endc
.end
