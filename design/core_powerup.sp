* FLOCCO core while vdd ramps with pd low, against the pin rule
.include ../build/design/corners/typical.spice
.include ../ip/flocco_core.spice
.include ../build/design/cells.spice

.param tramp=10u

* vdd ramps from ground, pd held low by its buffer
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vlogic vdd_pd 0 {vdd}

* control current with its source impedance
iictl ictl 0 16u
rictl ictl 0 10meg
cictl ictl 0 1p

vpdin pd_in 0 0
xpdbuf pd_in 0 0 vdd_pd vdd_pd pd sky130_fd_sc_hd__buf_2

* track high, the mirror's gate closed as while no pd request waits
xcore vdd 0 ictl pd vdd ck flocco_core

* next stage load
xload1 ck 0 0 vdd vdd ckb1 sky130_fd_sc_hd__inv_1
xload2 ck 0 0 vdd vdd ckb2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(ck) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.vbp) v(ictl)
op
tran 50p 13u 0 1n
wrdata powerup.txt v(vdd) v(ck) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.vbp) v(ictl)
.endc
.end
