* FLOCCO pulse bench: pd pulses of 0.3 to 15 ns at four phases against clk, at 32 uA

.param rail = {vdd}
.param control = 32u
.include macro.inc

* sweep, the phases running fastest
* A run takes two of the four phases, the two in the high phase of clk (half = 0) or the
* two in the low phase (half = 1), so that the two halves run side by side.
.param half = 0
.param phases = 2
.param widths = 5
.param pulses = {phases * widths}
.func sharp(x, soft) {0.5 * (1 + tanh(x / soft))}

* Times below are voltages at 0.1 V/ns on 1 pF. The tracking and clearing conductances are
* kept as low as their windows allow, because each one sets a time constant that the
* simulator must step through at every clk edge.

* time since the last clk rise, cleared by a short pulse after each rise
eclkcopy clkcopy vss clk vss 1
rdet clkcopy clkrc 1k
cdet clkrc vss 1p
bdet det vss v = sharp(v(clk) - 0.6 * rail, 50m) * sharp(0.4 * rail - v(clkrc), 50m)
csaw saw vss 1p
bsaw vss saw i = 100u * sharp(10 - v(saw), 0.1)
bsawclear saw vss i = 10m * v(saw) * v(det)

* clk period, tracked in the low phase and handed over in the high phase
ctrack track vss 1p
btrack vss track i = 1m * (v(saw) - v(track)) * sharp(0.3 * rail - v(clk), 50m)
cperiod period vss 1p
bperiod vss period i = 1m * (v(track) - v(period)) * sharp(v(clk) - 0.7 * rail, 50m)
bshare share vss v = v(saw) / max(v(period), 1)

* Pulse sequencer, in XSPICE digital primitives so that its latches switch cleanly at
* the analog crossings. fire is set at the slot's phase and reset 2 ns after the pulse,
* and a ripple counter of five toggles steps the pulse number as fire falls.
.model tobits adc_bridge(in_low=0.4 in_high=0.6)
.model tolevels dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model high d_pullup
.model low d_pulldown
ahigh one high
alow zero low
afire zero zero start stop fire fire_b latch
acount0 one fire_b zero zero bit0 bit0_b toggle
acount1 one bit0_b zero zero bit1 bit1_b toggle
acount2 one bit1_b zero zero bit2 bit2_b toggle
acount3 one bit2_b zero zero bit3 bit3_b toggle
acount4 one bit3_b zero zero bit4 bit4_b toggle
abits [startlevel stoplevel] [start stop] tobits
alevels [fire bit0 bit1 bit2 bit3 bit4] [firelevel b0 b1 b2 b3 b4] tolevels

bindex index vss v = floor(v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 0.5)
bphase phase vss v = pwl(v(index) - phases * floor(v(index) / phases + 0.01) + phases * {half},
+ 0, 0.05, 1, 0.2, 2, 0.4, 3, 0.7)
bwidth width vss v = pwl(floor(v(index) / phases + 0.01),
+ 0, 0.3, 1, 1, 2, 3, 3, 8, 4, 15)

* Quiet time: ready high and no pulse. A pulse is armed after 3.5 clk periods of it, so
* every pulse meets a settled ring and the first two clk periods of a wake are on record.
cidle idle vss 1p
bidle vss idle i = 100u * sharp(v(ready) - 0.5 * rail, 50m) * (1 - v(firelevel))
bidleclear idle vss i = 1m * v(idle) * (1 - sharp(v(ready) - 0.5 * rail, 50m) * (1 - v(firelevel)))
barmed armed vss v = sharp(v(idle) - 3.5 * v(period), 0.05) * sharp(v(period) - 1, 0.05)
+ * sharp(pulses - 0.5 - v(index), 0.05)

* age of the pulse, cleared after 10 ns of quiet and never while fire is high
cage age vss 1p
bage vss age i = 100u * v(firelevel)
bageclear age vss i = 1m * v(age) * sharp(v(idle) - 1, 0.05) * (1 - v(firelevel))

* The start is blocked while the time is being cleared, because it sweeps every phase then.
bstart startlevel vss v = v(armed) * (1 - v(det)) * sharp(v(share) - v(phase), 5m)
+ * sharp(v(phase) + 0.1 - v(share), 5m)
bstop stoplevel vss v = sharp(v(age) - 0.1 * v(width) - 0.2, 5m)

* pd high from the operating point to 50 ns, then the sweep
* The pulse ends on the analog age, which the simulator resolves finely.
bpdin pdin vss v = rail * (u(50n - time) + v(firelevel) * sharp(0.1 * v(width) - v(age), 5m))

* The run stops once every pulse has passed and 3.5 quiet clk periods have followed it.
bdone done vss v = sharp(v(index) - pulses + 0.5, 0.05) * sharp(v(idle) - 3.5 * v(period), 0.05)

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.pds) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) v(index) v(done)
stop when v(done) > 0.5
tran 0.5n 20u 0 0.5n
wrdata pulse.txt v(vdd) v(pd) v(xdut.pds) v(xdut.ck) v(clk) v(ready) v(xdut.rst_n) v(index)
.endc

.end
