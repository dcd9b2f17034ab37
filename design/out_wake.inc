* Output stage and ready logic through three wakes, ck from a gated pulse through a kit and2
.include ../ip/flocco_out.spice
.include ../build/flocco_ready.spice
.include ../build/design/cells.spice

* ring period at 32 uA, fast end. The first ck edge comes two ramps (2/3 of a period) after
* pd falls. The bias slew that delays it further in the real core is left out.
.param period=25n
.param tfall1=100n
.param trise1={tfall1+16*period}
.param tfall2={tfall1+20*period}
.param tfall3={tfall2+20*period}
.param trise3={tfall3-3n}
.param tstop={tfall3+16*period}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam period={period}
.csparam tfall1={tfall1}
.csparam tfall2={tfall2}
.csparam trise1={trise1}
.csparam tfall3={tfall3}
.csparam trise3={trise3}
.csparam tstop={tstop}

* supplies, stimulus cells on their own source
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vss vss 0 0

* pd from a kit buffer, 1 ns edges. The first wake starts from the operating point with
* vddl collapsed, the second follows a burst that left the counter at its terminal count,
* and the third follows a 3 ns sleep that leaves vddl only partly discharged.
Vpdin pdin 0 PWL(0 {vdd} {tfall1} {vdd} {tfall1+1n} 0 {trise1} 0 {trise1+1n} {vdd}
+ {tfall2} {vdd} {tfall2+1n} 0 {trise3} 0 {trise3+1n} {vdd} {tfall3} {vdd} {tfall3+1n} 0)
Xpdbuf pdin vss vss aux aux pd sky130_fd_sc_hd__buf_2

* ck: free-running pulse gated like the ring, restarting 2/3 period after each pd fall.
* The gate opens while the pulse is low and closes when pd rises, cutting a high phase short.
Vckfree ckfree 0 PULSE(0 {vdd} {tfall1+2*period/3} 0.3n 0.3n {period/2-0.3n} {period})
Vckgate ckgate 0 PWL(0 {vdd} {trise1} {vdd} {trise1+0.3n} 0 {tfall2+period/3} 0
+ {tfall2+period/3+0.3n} {vdd} {trise3} {vdd} {trise3+0.3n} 0 {tfall3+period/3} 0
+ {tfall3+period/3+0.3n} {vdd})
Xckbuf ckfree ckgate vss vss aux aux ck sky130_fd_sc_hd__and2_1

* device under test
Xout vdd vss pd ck gck rdy vddl rst_n ckbuf clk ready flocco_out
Xready vddl vss ckbuf rst_n gck rdy flocco_ready

* loads: 100 fF on clk, an estimated 20 fF of wire and input on ready
Cclk clk vss 100f
Cready ready vss 20f

.control
set num_threads=1
save v(pd) v(ck) v(clk) v(ready) v(vddl) v(rst_n) v(gck) v(rdy) i(vdd)
op
echo "op: pd = $&v(pd)  vddl = $&v(vddl)  rst_n = $&v(rst_n)  clk = $&v(clk)  ready = $&v(ready)"
tran 20p $&tstop 0 50p

let wake = 1
while wake <= 3
  if wake = 1
    let tfrom = tfall1
    let tto = trise1
  end
  if wake = 2
    let tfrom = tfall2
    let tto = trise3
  end
  if wake = 3
    let tfrom = tfall3
    let tto = tstop
  end

  meas tran tpd when v(pd)=$&vhalf fall=1 from=$&tfrom
  meas tran trst when v(rst_n)=$&vhalf rise=1 from=$&tfrom
  meas tran tck1 when v(ck)=$&vhalf rise=1 from=$&tfrom
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tfrom
  meas tran tready when v(ready)=$&vhalf rise=1 from=$&tfrom
  let tpre = tclk - 2n
  meas tran clkpre max v(clk) from=$&tfrom to=$&tpre
  let tpost = tclk + period/2 - 1n
  meas tran clkpost max v(clk) from=$&tclk to=$&tpost
  let tstart = tclk - 2n
  meas tran trise trig v(clk) val=$&vlow rise=1 targ v(clk) val=$&vhigh rise=1 from=$&tstart
  meas tran tfallclk trig v(clk) val=$&vhigh fall=1 targ v(clk) val=$&vlow fall=1 from=$&tclk
  let tprerdy = tready - 2n
  meas tran readypre max v(ready) from=$&tfrom to=$&tprerdy
  meas tran vddlwake find v(vddl) at=$&tfrom
  meas tran vddlrst find v(vddl) at=$&trst
  let trun = trst + 1n
  meas tran rstmin min v(rst_n) from=$&trun to=$&tto

  * rising ck edges from pd falling to the one that makes the first clk edge
  let tlast = tclk - period/2
  let masked = 0
  let k = 1
  while k <= 50
    let tk = 0
    meas tran tk when v(ck)=$&vhalf rise=$&k
    if tk > tpd
      if tk < tlast
        let masked = masked + 1
      end
    end
    let k = k + 1
  end

  let margin = tck1 - trst
  let release = trst - tpd
  let ready_to_clk = tclk - tready
  echo "wake $&wake: masked_cycles = $&masked"
  echo "wake $&wake: reset_margin_ns = $&margin"
  echo "wake $&wake: pd_to_reset_release_ns = $&release"
  echo "wake $&wake: ready_to_clk_ns = $&ready_to_clk"
  echo "wake $&wake: clk_before_first_edge_v = $&clkpre  clk_first_high_v = $&clkpost"
  echo "wake $&wake: ready_before_rise_v = $&readypre"
  echo "wake $&wake: vddl_at_pd_fall_v = $&vddlwake  vddl_at_reset_release_v = $&vddlrst"
  echo "wake $&wake: clk_rise_10_90_ns = $&trise  clk_fall_90_10_ns = $&tfallclk"
  echo "wake $&wake: rst_n_min_while_running_v = $&rstmin"
  let wake = wake + 1
end
meas tran vddlmin min v(vddl) from=150n to=$&trise1
echo "vddl_min_running_v = $&vddlmin"
meas tran tassert trig v(pd) val=$&vhalf rise=1 td=$&trise1 targ v(rst_n) val=$&vhalf fall=1 td=$&trise1
echo "pd_rise_to_reset_assert_ns = $&tassert"
.endc
