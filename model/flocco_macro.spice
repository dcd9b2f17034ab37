* FLOCCO behavioural macro: the ring model, the ready logic and the output drivers

* The defaults are the fit to the extracted macro at the typical corner.
.subckt flocco_behav vdd vss ictl pd clk ready
+ cycle_charge=1.0016e-12 cycle_delay=5.040e-9 start_time=28.51e-9 start_periods=0.8114
+ beta=420.2e-6 vdrop=0.8957 duty=0.3433 clk_delay=2.178e-9
+ clk_rise_ohms=3044 clk_fall_ohms=2172 ready_ohms=21437

* ring
.model ring flocco_model cycle_charge={cycle_charge} cycle_delay={cycle_delay}
+ start_time={start_time} start_periods={start_periods} beta={beta} vdrop={vdrop} duty={duty}
nring vdd vss ictl pd ck ring

* ck and pd as shares of the rail, so that the threshold follows vdd
bck ckshare 0 v = v(ck, vss) / max(v(vdd, vss), 0.1)
bpd pdshare 0 v = v(pd, vss) / max(v(vdd, vss), 0.1)
athreshold [ckshare pdshare] [dck dpd] threshold
.model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* eight masked edges, rdy on the eighth
* A shift register of ones counts the edges and holds at the end, and pd clears it.
aone one pullup
.model pullup d_pullup(load=0)
acount1 one dck null dpd count1 null count
acount2 count1 dck null dpd count2 null count
acount3 count2 dck null dpd count3 null count
acount4 count3 dck null dpd count4 null count
acount5 count4 dck null dpd count5 null count
acount6 count5 dck null dpd count6 null count
acount7 count6 dck null dpd count7 null count
acount8 count7 dck null dpd rdy null count
.model count d_dff(clk_delay=1e-12 reset_delay=1e-12 ic=0)

* clock gate, transparent while ck is low
ainvert dck dckb invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
alatch rdy dckb null dpd enable null latch
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 reset_delay=1e-12 ic=0)
agate [dck enable] gck gate
.model gate d_and(rise_delay={clk_delay} fall_delay={clk_delay})

* output drivers, a switched resistor to each rail
aout [gck rdy] [clkon readyon] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=1e-11 t_fall=1e-11)
bclk vss clk i = v(clkon) * v(vdd, clk) / {clk_rise_ohms} - (1 - v(clkon)) * v(clk, vss) / {clk_fall_ohms}
bready vss ready i = v(readyon) * v(vdd, ready) / {ready_ohms} - (1 - v(readyon)) * v(ready, vss) / {ready_ohms}
.ends flocco_behav
