* FLOCCO pd shaper: accepts a pd pulse only early in a low phase of ck and holds it for a whole sleep

.subckt flocco_pd vdd vss pd ck ready pds track

* Every pfet is hvt, because the cell stays powered in pd.

* input filter, a = !pd with a slow fall
* A pulse narrower than about 1 ns never discharges a, so a runt on the pin never reaches
* the latch. The pull-up is strong, because pd falling is the wake path.
xfiltp a pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak, sets the filter with the gate below
xfiltn a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfiltcap vss a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, off nfet in pd
xpdfn pdf a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfp pdf a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sampling window, nck & ckd, open for about 10 ns after each fall of ck
* minimum inverter, the only load that the shaper puts on the ring
xnckn nck ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnckp nck ck vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak pull-down, sets the window with the 9/2 gate below, and a fast pull-up that rearms
* it in the high phase
xckdn ckd nck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckdp ckd nck vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckdcap vss ckd vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 nf=1
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* set in the window, set1_b = !(pdf & nck & ckd)
* stacked nfets at twice the minimum, to flip the latch well inside the window
xset1n1 set1_b pdf set1m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset1n2 set1m1 nck set1m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset1n3 set1m2 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset1p1 set1_b pdf vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset1p2 set1_b nck vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset1p3 set1_b ckd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set while ready is low, set2_b = !(pdf & !ready)
* In pd, at power-up and through the masked cycles clk is low whatever the ring does, so pd
* passes at once. This path also stops a ring that does not run.
xreadybn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadybp readyb ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset2n1 set2_b pdf set2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset2n2 set2m readyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset2p1 set2_b pdf vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset2p2 set2_b readyb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sleep latch, acc = !(set1_b & set2_b & accb), accb = !(acc & reset_b)
xaccn1 acc set1_b accm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccn2 accm1 set2_b accm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccn3 accm2 accb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccp1 acc set1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccp2 acc set2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccp3 acc accb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccbn1 accb acc accbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaccbn2 accbm reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* accb drives the output stage and the timer, so its pull-ups are the widest in the latch
xaccbp1 accb acc vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccbp2 accb reset_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shortest sleep timer
* Held at vss while running. From acc rising a weak pfet ramps it, and done rises once it
* trips the inverter, 15 to 28 ns later over the corners, above the 10 ns sleep that the
* core and the output stage are proven for.
xtmrreset tmr accb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, sets the shortest sleep with the gate below
xtmrcharge tmr accb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmrcap vdd tmr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdonebn done_b tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, it is off in pd, and 0.84 wide because the kit has no hvt model of 0.42/0.5 at ss
xdonebp done_b tmr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long, it is off in pd
xdonen done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdonep done done_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* release, reset_b = !(a & done)
xresetn1 reset_b a resetm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetn2 resetm done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetp1 reset_b a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetp2 reset_b done vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pds driver, pds = !accb
* The pd ports of the core and the output stage, the vddl header above all, are about
* 0.4 pF with their wiring. The nfet makes the wake edge and is off in pd, where it leaks
* a few nA. The pfet is drawn as two devices of w=2.
xpdsn pds accb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdsp pds accb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* track = !(pdf & accb), low while a request waits for the window
* The core holds its mirror's gates while track is low, so the ring runs on to the window
* even where the control current is cut with pd.
xtrackn1 track pdf trackm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackn2 trackm accb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackp1 track pdf vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackp2 track accb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends flocco_pd
