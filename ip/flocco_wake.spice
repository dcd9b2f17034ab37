* FLOCCO wake-up charge path of the ictl pin

.subckt flocco_wake vdd vss ictl pd join vbp

* hold timer
* The timer is held at vss in pd. After pd falls a weak pfet ramps it, and join closes the
* series switch once it trips the inverter, about 12 to 23 ns later in the drawn core.
xtimerreset timer pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, sets the window with the gate below and the wiring of the drawn timer node, which
* about doubles the gate's load
xtimercharge timer pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet gate as capacitor, in inversion over the whole ramp up to the trip point
xtimercap vdd timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, it is on in pd
xholdp hold timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn join hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, it is off in pd
xjoinp join hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge window, charge = !(pd | timer)
* High only from pd falling to the timer's trip, so the helper is off in pd and in running.
xchargetimer charge timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchargepd charge pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchargepdp chargemid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xchargetimerp charge timer chargemid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xchargebn charge_b charge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchargebp charge_b charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* helper diode
* Three units of the input device's type and width beside it, each about 1.5 times as strong
* at L 0.65, so that the pin passes its running voltage within the hold even with 10 pF at
* fast_hot. The helpers come to rest a little above that voltage, which a small source drains
* in its first periods. L 1 left 10 pF short at fast_hot, and L 0.6 overcharged it at ff and
* 1.71 V. The gate, and not a series enable, is switched, so nothing short or wide sits across
* the supply in pd.
xhelper1 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.65 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xhelper2 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.65 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xhelper3 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.65 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* gate to the pin in the window
xhelpn ictl charge helpgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhelpp ictl charge_b helpgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* helper off outside the window
xhelpoff helpgate charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp with the helper gate in the window
* The copies' gates give their parked charge to the pin and come to about their running
* value while the cascodes are still off, so nothing is left to discharge after the join.
xmirrorsetn vbp charge helpgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorsetp vbp charge_b helpgate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends flocco_wake
