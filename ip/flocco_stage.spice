* FLOCCO ring stage: current source, reset device, MIM load and buffer

.subckt flocco_stage vdd vss vbp vbc rst n out src

* current source, 1:1 copy of the input mirror
* matched to the input device
xmain src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* wide for a low gate drop
xcasc n vbc src vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* reset device
* about 200 ohm at slow_cold, under the 300 ohm that holds n within 10 mV
xreset n rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* timing capacitor, four equal units of 108 fF
xcap1 n vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcap2 n vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcap3 n vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcap4 n vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* trip inverter
* strong, sets V_T near threshold
xtripn sense n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak lvt pull-up, long for leakage, short enough for a fast release
xtripp sense n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* drives the next reset gate
xoutn out sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* L of 0.2 um because a minimum-length pfet leaks about 190 nA/um when off in
* pd at fast_hot
xoutp out sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends flocco_stage
