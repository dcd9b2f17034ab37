* FLOCCO input mirror, cascode bias and power-down clamps

.subckt flocco_bias vdd vss ictl pd pd_b track join diode vbp vbc

* series switch, closed by join at the end of the wake-up hold
* drops under 40 mV at 32 uA, long for leakage
xswitch diode join ictl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* input mirror, low-voltage cascode
* W/L 40 for pin headroom and matching
xinmain inmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* same as the stage cascodes
xincasc diode vbc inmid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* track and hold of the copies' gates
* The transmission gate closes the mirror's diode connection, and opens while a pd request
* waits for the shaper, so that every copy keeps the current of that moment even where the
* source is cut with the request, and the ring reaches the shaper's window.
xtrackn diode track vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackp diode track_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackbn track_b track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, it is off in pd
xtrackbp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xparkdiode diode diode parktop vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends flocco_bias
