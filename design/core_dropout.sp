* FLOCCO core through a 50 us loss of control current with pd low
.include ../build/design/corners/fast_hot.spice
.include ../ip/flocco_core.spice
.include ../build/design/cells.spice

.param tpd=100n

* supplies
vsup vdd 0 {vdd}
vlogic vdd_pd 0 {vdd}

* 16 uA, lost from 2 us to 52 us, with its source impedance
iictl ictl 0 pwl(0 16u 2u 16u 2.01u 0 52u 0 52.01u 16u)
rictl ictl 0 10meg
cictl ictl 0 1p

* pd from a kit buffer, released once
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
save v(ck) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.vbp) v(ictl)
op
tran 50p 56u 0 1n
wrdata dropout.txt v(ck) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.vbp) v(ictl)
.endc
.end
