* FLOCCO core ring from pd, one control current at one corner
.include ../build/design/corners/typical.spice
.include ../ip/flocco_core.spice
.include ../build/design/cells.spice

.param ictl=16u
.param tpd=100n

* supplies
vsup vdd 0 {vdd}
vlogic vdd_pd 0 {vdd}

* control current with its source impedance
iictl ictl 0 {ictl}
rictl ictl 0 10meg
cictl ictl 0 1p

* pd from a kit buffer with 1 ns edges
vpdin pd_in 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
xpdbuf pd_in 0 0 vdd_pd vdd_pd pd sky130_fd_sc_hd__buf_2

* track high, the mirror's gate closed as while no pd request waits
xcore vdd 0 ictl pd vdd ck flocco_core

* next stage load
xload1 ck 0 0 vdd vdd ckb1 sky130_fd_sc_hd__inv_1
xload2 ck 0 0 vdd vdd ckb2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option reltol=1e-4
save v(ck) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.vbp) v(xcore.vbc) v(ictl) i(vsup)
op
print v(xcore.vbp) v(xcore.vbc) v(ictl) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(ck) i(vsup)
tran 50p 1.2u 0 0.3n
wrdata ring.txt v(ck) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.vbp) v(xcore.vbc) v(ictl) i(vsup)
.endc
.end
