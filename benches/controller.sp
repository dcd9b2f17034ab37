* FLOCCO controller example: a converter's sleep control of kit cells through bursts and sleeps

.param rail = {vdd}
.param control = 16u
.param tsource = 1
.include macro.inc

* unit period, an estimate of the settled ring period that scales the sequence
.param unit = {0.81e-12 / control + 12n}
.include controller_sequence.inc

* controller on its own supply
* A sleep request is taken by a flop on the rising edge of clk, then by a flop on the
* falling edge, whose output raises pd, so pd rises only while clk is low and never
* from a request that is still settling. A wake request clears both flops at once,
* because clk stands still in pd. The power-on hold keeps pd high until the first wake.
vctlsup ctlsup vss {rail}
vhold hold vss pwl(0 {rail} 50n {rail} 51n 0)
xrequest requestsource vss vss ctlsup ctlsup request sky130_fd_sc_hd__buf_1
xtake clk request request vss vss ctlsup ctlsup taken sky130_fd_sc_hd__dfrtp_1
xsleep clk taken request vss vss ctlsup ctlsup sleep sky130_fd_sc_hd__dfrtn_1
xpd hold sleep vss vss ctlsup ctlsup pdin sky130_fd_sc_hd__or2_1

* The step resolves the slow ck edges at 1 uA, as in the 1 uA wake bench.
.csparam step = {control < 4u ? 0.2n : 0.5n}

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(request)
tran $&step $&stop 0 $&step
wrdata controller.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(request)
.endc

.end
