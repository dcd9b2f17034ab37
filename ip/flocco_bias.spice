* FLOCCO input mirror, cascode bias and power-down clamps

.subckt flocco_bias vdd vss ictl pd pd_b join vbp vbc

* series switch, closed by join at the end of the wake-up hold
* drops under 40 mV at 32 uA, long for leakage
xswitch vbp join ictl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* input mirror, low-voltage cascode
* W/L 40 for pin headroom and matching
xinmain inmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* same as the stage cascodes
xincasc vbp vbc inmid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica feed at a quarter of Ictl
* Uncascoded, so that it conducts hardest while vbc is parked at vdd and the
* bias cannot rest at zero current.
xrepmain repfeed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* opens the feed in pd and through the hold, wide for a small drop
xrepcut repfeed join repdiode vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* keeps the feed in saturation at 32 uA
xrepdiode repdiode repdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate replica at Ictl
* 4:1 mirror of the feed
xrepsink vbc repdiode vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* a tenth of the cascode W/L, for headroom of the main devices at slow_cold
xreplica vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* carries the applied Ictl from vss
xpinclamp ictl pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes off
xcascoff vbc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink off
xsinkoff repdiode pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp park
* In pd vbp is pulled up to its zero-current value by a small diode rather
* than to vdd. The charge that Ictl must remove at wake-up stays small, and
* vbp no longer holds its running value, which would keep every copy on.
xparkon parktop pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, carries only leakage once parked
xparkdiode vbp vbp parktop vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends flocco_bias
