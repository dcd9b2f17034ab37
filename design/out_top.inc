* Whole macro at 32 uA through three wakes: after a long sleep, after a burst, after a short sleep
.include ../ip/flocco.spice
.include ../build/design/cells.spice

.param tfall1=50n
.param trise1=650n
.param tfall2=800n
.param trise2=1400n
.param tfall3=1410n
.param tstop=2000n
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam tfall1={tfall1}
.csparam trise1={trise1}
.csparam tfall2={tfall2}
.csparam trise2={trise2}
.csparam tfall3={tfall3}
.csparam tstop={tstop}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
Ictl ictl vss dc 32u
Rsource ictl vss 10meg
Csource ictl vss 1p

* pd from a kit buffer on its own supply, 1 ns edges
Vpdsup pdsup vss {vdd}
Vpdin pdin 0 PWL(0 {vdd} {tfall1} {vdd} {tfall1+1n} 0 {trise1} 0 {trise1+1n} {vdd}
+ {tfall2} {vdd} {tfall2+1n} 0 {trise2} 0 {trise2+1n} {vdd} {tfall3} {vdd} {tfall3+1n} 0)
Xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

Xdut vdd vss ictl pd clk ready flocco
Cclk clk vss 100f
Cready ready vss 20f

.control
set num_threads=1
save v(pd) v(xdut.ck) v(clk) v(ready) v(xdut.vddl) v(xdut.rst_n) i(vdd)
op
echo "op: pd = $&v(pd)  vddl = $&v(xdut.vddl)  rst_n = $&v(xdut.rst_n)  ck = $&v(xdut.ck)  clk = $&v(clk)"
tran 20p $&tstop 0 0.1n

meas tran tper1 when v(xdut.ck)=$&vhalf rise=10
meas tran tper2 when v(xdut.ck)=$&vhalf rise=11
let period = tper2 - tper1
echo "ring_period_ns = $&period"

let wake = 1
while wake <= 3
  if wake = 1
    let tfrom = tfall1
    let tto = trise1
  end
  if wake = 2
    let tfrom = tfall2
    let tto = trise2
  end
  if wake = 3
    let tfrom = tfall3
    let tto = tstop
  end

  meas tran tpd when v(pd)=$&vhalf fall=1 from=$&tfrom
  meas tran trst when v(xdut.rst_n)=$&vhalf rise=1 from=$&tfrom
  meas tran tck1 when v(xdut.ck)=$&vhalf rise=1 from=$&tfrom
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tfrom
  meas tran tready when v(ready)=$&vhalf rise=1 from=$&tfrom
  let tpre = tclk - 2n
  meas tran clkpre max v(clk) from=$&tfrom to=$&tpre
  let tpost = tclk + period/2 - 1n
  meas tran clkpost max v(clk) from=$&tclk to=$&tpost
  let tprerdy = tready - 2n
  meas tran readypre max v(ready) from=$&tfrom to=$&tprerdy
  meas tran vddlwake find v(xdut.vddl) at=$&tfrom
  meas tran vddlrst find v(xdut.vddl) at=$&trst
  let tstart = tclk - 2n
  meas tran trise trig v(clk) val=$&vlow rise=1 targ v(clk) val=$&vhigh rise=1 from=$&tstart
  meas tran tfallclk trig v(clk) val=$&vhigh fall=1 targ v(clk) val=$&vlow fall=1 from=$&tclk

  * rising ck edges from pd falling to the one that makes the first clk edge
  let tlast = tclk - period/2
  let masked = 0
  let k = 1
  while k <= 80
    let tk = 0
    meas tran tk when v(xdut.ck)=$&vhalf rise=$&k
    if tk > tpd
      if tk < tlast
        let masked = masked + 1
      end
    end
    let k = k + 1
  end

  let margin = tck1 - trst
  let release = trst - tpd
  let first = tck1 - tpd
  let ready_to_clk = tclk - tready
  echo "wake $&wake: masked_cycles = $&masked"
  echo "wake $&wake: pd_to_first_ck_ns = $&first"
  echo "wake $&wake: pd_to_reset_release_ns = $&release"
  echo "wake $&wake: reset_margin_ns = $&margin"
  echo "wake $&wake: ready_to_clk_ns = $&ready_to_clk"
  echo "wake $&wake: clk_before_first_edge_v = $&clkpre  clk_first_high_v = $&clkpost"
  echo "wake $&wake: ready_before_rise_v = $&readypre"
  echo "wake $&wake: vddl_at_pd_fall_v = $&vddlwake  vddl_at_reset_release_v = $&vddlrst"
  echo "wake $&wake: clk_rise_10_90_ns = $&trise  clk_fall_90_10_ns = $&tfallclk"
  let wake = wake + 1
end
.endc
