* FLOCCO macro in its bench surroundings, on the rail {rail} at the control current {control}

.include ../ip/flocco.spice

* The extracted leaves, the routed logic above all, hold about 1,500 small capacitors, and
* the sparse solver runs every bench about a quarter faster on them.
.options klu

* supplies
vvdd vdd 0 {rail}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator, or with
* tsource = 1 a sink of kit transistors
.param csource = 1p
.param tsource = 0
.param rsource = 10meg
vsource ictl sink 0
iictl sink vss dc {control * (1 - tsource)}
rsource ictl vss {rsource}
csource ictl vss {csource}

* transistor sink
* A cascoded nfet mirror from its own reference, on its own supply. Its bias lines carry
* 1 pF each, as a bias line across a chip does, and the pin clamp pulls its output to vss
* in pd, so it must recover at every wake. With tsource = 0 its reference is off and the
* 1 Tohm link leaves the pin as it was.
vsinksup sinksup vss {rail}
isinkref sinksup sinkgate dc {control * tsource}
isinkcasc sinksup sinkcasc dc {control * tsource}
csinkgate sinkgate vss 1p
csinkcasc sinkcasc vss 1p
rsinklink sink sinkout {tsource > 0.5 ? 1 : 1e12}
* 20/1 keeps both devices near 0.1 V of overdrive at 32 uA, so the pair works down to the
* pin's 0.44 V at slow_cold
xsinkdiode sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkmain sinkmid sinkgate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkcasc sinkout sinkcasc sinkmid vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* a quarter of the W/L, so the cascode gate sits one overdrive above the mirror's gate
xsinkcascdiode sinkcasc sinkcasc vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* pd from a kit buffer on its own supply, so that its current stays out of vdd
* Each deck drives the buffer input pdin.
vpdsup pdsup vss {rail}
xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f
