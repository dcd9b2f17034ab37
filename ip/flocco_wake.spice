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
* High-threshold units, 240/1 in all against the input device's 40/1. Far below the
* pin's running voltage they charge it hard, and near it they fall off fast, so they come
* to rest only a little above it and a source of a few pF is not left overcharged when the
* window closes. The gate, and not a series enable, is switched, so nothing short or wide
* sits across the supply in pd.
xhelper1 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=1 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
xhelper2 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=1 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
xhelper3 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=1 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
xhelper4 ictl helpgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=1 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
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
