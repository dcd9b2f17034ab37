* FLOCCO cut bench: pd raised 12 ns after a fall of ck as the control current is cut, at 16 uA

.param rail = {vdd}
.param control = 16u
.param sleep = 100n
.include macro.inc

* A current DAC switched off with its sleep request, 2 pF and no resistive path on the pin
.param csource = 2p
.param rsource = 1e15

* event
* The first fall of ck after twenty ring periods of the tune bench's estimate (1.3 us at 16 uA)
* starts it. The flop's delay, the 1 ns input edge and the pd buffer put the rise of pd 12 ns
* after that fall at the pin. The current falls to zero in 20 ns from the same moment, comes
* back in 20 ns once the sleep has passed, and pd falls 20 ns after the current is back.
.func sharp(x, soft) {0.5 * (1 + tanh(x / soft))}
.model tobits adc_bridge(in_low=0.4 in_high=0.6 rise_delay=10p fall_delay=10p)
.model tolevels dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model invert d_inverter(rise_delay=10p fall_delay=10p)
.model launch d_dff(clk_delay=10.2n set_delay=10p reset_delay=10p ic=0)
.model low d_pulldown
alow zero low
.param cycle = {0.81e-12 / control + 12n}
.param start = {50n + 20 * cycle}
barm arm vss v = u(time - start)
bck ckshare vss v = v(xdut.ck) / rail
abits [arm ckshare] [armbit ckbit] tobits
afall ckbit ckfall invert
afire armbit ckfall zero zero fire fire_b launch
alevel [fire] [firelevel] tolevels

* time since the event, 1 V a microsecond, with the leak that the operating point needs
cage age vss 1p
rage age vss 1e12
bage vss age i = 1u * v(firelevel)

* the DAC switching off, as a source that cancels the sink's current
bcut vss sink i = control * min(max(v(age) / 0.02, 0), 1) * min(max(({sleep * 1e6} - v(age)) / 0.02 + 1, 0), 1)
bpdin pdin vss v = rail * (u(50n - time) + v(firelevel) * sharp({sleep * 1e6 + 0.04} - v(age), 0.0003))

.options reltol=1e-4

* The wake after the event needs about 0.8 us to its first clk edge at 16 uA and slow_cold,
* which runs about a quarter slower than the estimate, and ten settled ring periods after it.
.csparam stop = {start + sleep + 35 * cycle}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.pds) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) i(vvdd) i(vsource)
tran 0.5n $&stop 0 0.5n
wrdata cut.txt v(vdd) v(pd) v(xdut.pds) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) i(vvdd) i(vsource)
.endc

.end
