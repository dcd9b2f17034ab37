* FLOCCO oscillator core, buffered current-load ring
.include flocco_bias.spice
.include flocco_stage.spice
.include flocco_wake.spice

.subckt flocco_core vdd vss ictl pd track ck

* pd inverter
xpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, it is off in pd
xpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

xwake vdd vss ictl pd join diode flocco_wake
xbias vdd vss ictl pd pd_b track join diode vbp vbc flocco_bias

* ring, crossing order n1 n3 n2
xstage1 vdd vss vbp vbc ck n1 b1 src1 flocco_stage
xstage2 vdd vss vbp vbc b1 n2 b2 src2 flocco_stage
xstage3 vdd vss vbp vbc b2 n3 ck src3 flocco_stage

* restart state
* n1 is held low and n2 high, so buffer 2 keeps n3 low through its own reset
* device and nothing contends. n1 then ramps first when pd falls.
xn1clamp n1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2clamp n2 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends flocco_core
