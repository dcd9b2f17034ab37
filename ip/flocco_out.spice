* FLOCCO output stage: vddl header, reset generator, logic clock buffer, pd pull-downs and output drivers

.subckt flocco_out vdd vss pd ck gck rdy vddl rst_n ckbuf clk ready

* vddl header
* L=0.5 keeps its channel leakage in pd at pA, W=60 charges the decoupled rail in about 1.3 ns
xhead vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.5 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58

* vddl clamp
* The header's off current (mostly its drain junction) would float vddl to an undefined
* level in pd, so a weak clamp holds it at vss. It sinks about 50 uA at mid-rail, far
* above that current, and its length keeps the crowbar through the header small at pd edges.
xrail vddl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vddl decoupling
* The flops' clock tree and the clk driver draw their edge current from here instead of
* through the header. Gate on vddl, so it holds no charge in pd and leaks nothing there.
* L=4 keeps the channel's own RC near 0.1 ns.
xdecap vss vddl vss vss sky130_fd_pr__nfet_01v8 w=180 l=4 nf=1
+ ad=52.2 as=52.2 pd=360.58 ps=360.58

* reset generator on vdd, rst_n = !(pd | (far & rst_b))
* A comparator holds the reset until vddl is above about 1.6 V, so the release waits for
* the rail however much decoupling it carries and whatever charge a short sleep left on it.
* Its sinks are gated by vddl and by rst_b, so it draws current only while vddl is up and
* the reset is asserted.
* The reference runs far into strong inversion and bias sits a few hundred mV above vss,
* so the trip is close to a fixed level (1.58 to 1.61 V over the corners) rather than a
* step below vdd. Each branch takes some tens of uA while it runs, because near, bias and
* far carry about 30 fF of wiring each and a weaker comparator released the reset after
* the first ring edge.
* diode reference
xrefp bias bias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn bias vddl refon vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrefon refon rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sense branch, four times the reference from vddl against half its sink
xsensep near bias vddl vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensen near vddl senseon vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsenseon senseon rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* near held low in pd and after the release, when the comparator is off
xnearpd near pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnearrun near rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* far = !near
xfarp far near vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfarn far near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AOI: rst_b holds the release against later dips of vddl, until pd rises
* series pull-ups at w=1.68 charge the five reset pins in about 1 ns
xaoip1 aoip pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xaoip2 rst_n far aoip vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xaoip3 rst_n rst_b aoip vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum pull-downs, enough to assert the reset well inside a ns of pd rising
xaoin1 rst_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoin2 rst_n far aoin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoin3 aoin rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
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

.ends flocco_out
