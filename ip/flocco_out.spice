* FLOCCO output stage: vddl header, reset generator, logic clock buffer, pd pull-downs and output drivers

.subckt flocco_out vdd vss pd ck gck rdy vddl rst_n ckbuf clk ready

* vddl header
* L=0.5 keeps its channel leakage in pd at pA, W=40 gives about 300 ohm at slow_cold
xhead vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

* vddl clamp
* The header's off current (mostly its drain junction) would float vddl to an undefined
* level in pd, so a weak clamp holds it at vss. It sinks about 50 uA at mid-rail, far
* above that current, and its length keeps the crowbar through the header small at pd edges.
xrail vddl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset generator on vdd, rst_n = !(pd | vddl low)
* The sense inverter trips high, so reset stays asserted until vddl is near its working
* level. Every device that is off in pd is at L=0.5 or more.
* strong pull-up against a weak long nfet puts the trip well above mid-rail
xsensep sense vddl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensen sense vddl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two minimum delay stages let vddl settle before the release
xdelay1p delay1 sense vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1n delay1 sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pull-ups at w=1.68 charge the five reset pins in about 1 ns
xnorp1 norp pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnorp2 rst_n delay2 norp vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum pull-downs, enough to assert the reset well inside a ns of pd rising
xnorn1 rst_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2 rst_n delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset state for the output pull-downs
* minimum inverter, the pull-up is on in pd and may be short
xrstbp rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstbn rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic clock buffer on vddl
* At 1 uA the core's ck rises in up to 4.5 ns, too slow for the kit's flops, so two
* inverters square it up before the logic. Minimum length, because vddl is clamped in pd.
* minimum first stage, about 2 fF on the core's ck
xckbuf1p ckbuf_b ck vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckbuf1n ckbuf_b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage for the seven clock pins of the logic, about 15 fF
xckbuf2p ckbuf ckbuf_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xckbuf2n ckbuf ckbuf_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* clk driver on vddl
* Minimum length throughout, because vddl is clamped in pd and these devices leak nothing.
* first stage, about four and2_0 input loads
xclk1p clkb gck vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1n clkb gck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* last stage, 100 fF in about 0.65 ns at slow_cold for a vddl dip of about 0.1 V
xclk2p clk clkb vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ready buffer on vddl
* minimum first stage on the rdy flop, second stage for a few tens of fF
xrdy1p readyb rdy vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdy1n readyb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy2p ready readyb vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy2n ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pull-downs, on while reset is asserted
* They are held on until rst_n is released, because while vddl charges the drivers' last
* stages run ahead of their first stages and pass a pulse of up to 0.7 V. On in pd and
* off only while running, so minimum length. w=1 holds that pulse to a few tens of mV.
xclkoff clk rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyoff ready rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cvddl vddl vss 50f
crst rst_n vss 5f
cclkb clkb vss 2f
cckbufb ckbuf_b vss 2f
cckbuf ckbuf vss 5f

.ends flocco_out
