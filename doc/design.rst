FLOCCO design description
=========================

FLOCCO is a current-controlled ring oscillator that clocks a duty-cycled buck
converter. Its frequency is linear in a control current of 1 to 32 uA drawn
out of the ``ictl`` pin, from about 1 MHz at 1 uA to 20 MHz or more at
32 uA. The converter sleeps between bursts, so ``pd`` stops the ring to
leakage, and when ``pd`` falls the ring restarts in the same phase every
time. The output ``clk`` is held low for the first eight ring cycles after a
wake-up, so the converter never sees the settling cycles.

The macro has four leaf cells. The top level ``flocco`` only connects them.

================ ========================================== ===============================================
Cell             Source                                     Contents
================ ========================================== ===============================================
``flocco_core``  ``ip/flocco_core.spice``, drawn by         pd switch, input mirror with its hold gate and
                 ``layout/flocco_core.tcl``                 replica bias, wake-up charge path, three ring
                                                            stages, pd clamp
``flocco_out``   ``ip/flocco_out.spice``, drawn by          ``vddl`` header and decoupling, reset
                 ``layout/flocco_out.tcl``                  generator, clock buffer, pull-downs, ``clk``
                                                            and ``ready`` drivers
``flocco_pd``    ``ip/flocco_pd.spice``, drawn by           pd shaper: input filter, sampling window on
                 ``layout/flocco_pd.tcl``                   ``ck``, sleep latch, shortest-sleep timer and
                                                            the core's hold request ``track``
``flocco_ready`` ``rtl/flocco_ready.sv``, routed by the     clock-ready counter and clock gate on ``vddl``
                 stock OpenROAD flow (``flow/``)
================ ========================================== ===============================================

Ring
----

The ring is a buffered current-load ring of three stages. Each stage has a
node n_k, loaded by a cascode copy of the control current and four
``cap_mim_m3_1`` units of 7.2 um square (about 430 fF with their bottom
plates on vss), and an ``nfet_01v8`` reset device of W/L 4/0.15 that holds
the node at ground. While its reset device is off, the node ramps up at I/C.
A two-inverter buffer follows the node, and when the node crosses the trip
point V_T of the first inverter, the buffer turns on the next stage's reset
device. The period is therefore three ramps from ground to V_T plus three
buffer and reset delays,

    f = I / (3 C V_T) with the delays as a correction,

and the frequency is linear in I as long as the delays stay small against
the ramps. The crossing order is n1, n3, n2, and ``ck`` is the output of the
third buffer, which also drives the first reset device.

The first inverter of each buffer is a strong ``nfet_01v8`` (8/0.15) against
a weak ``pfet_01v8_lvt`` pull-up (0.42/0.5). At the trip point the NMOS sits in
weak inversion, so V_T follows the log of the pull-up current rather than the
supply and moves about 3% across 1.71 to 1.89 V. A plain ``pfet_01v8`` pull-up
would have almost no overdrive there and would let V_T follow the supply.
The NMOS is wide to keep the output fall short and the pull-up short to
release the next stage soon, because every nanosecond of stage delay costs
about 1.6 MHz at 32 uA and bends the tuning curve. V_T is 0.59 V at typical,
0.65 V at ``slow_cold`` and 0.51 V at ``fast_hot``.

The capacitance was chosen for the slow corner. At ``slow_cold`` the MIM is
14% larger and V_T is highest, and f(32 uA) must still reach 20 MHz with the
layout's own capacitance on each node. The reset device holds its node
within 10 mV of ground at 32 uA (about 200 ohm at ``slow_cold``).

Input mirror and bias
---------------------

Ictl is drawn out of ``ictl`` through an ``nfet_01v8`` series switch (10/0.5)
that pd opens. The node behind it sits only 0.4 to 0.9 V above ground, so a
PMOS switch could not conduct there. Behind the switch, a low-voltage cascode
mirror of ``pfet_01v8`` devices sets ``vbp`` and ``vbc``. The input device
and the three stage sources are 40/1, and the input cascode and the three
stage cascodes are 20/0.5. The stage currents equal Ictl.

The input device's diode connection runs through a transmission gate
(2/0.15 nfet, 2/0.5 pfet) from the input cascode's drain, ``diode``, to the
gates of the input device and its copies, ``vbp``. It is closed while the
macro runs and while it sleeps. The pd shaper opens it while a pd request
waits for the shaper's window (its output ``track`` is low), and then
``vbp`` holds the current of that moment on about 1.5 pF of gates. Every
stage runs on at that current until the next window takes the request,
even if the control source is cut together with pd. Once the sleep is taken,
or the request ends before a window, ``track`` rises and the gate closes
again. A minimum inverter in the core makes the pfet's gate. The gate
carries no DC current, and it is outside the path of Ictl, so the pin and the
mirror run as before.

The cascode gate ``vbc`` comes from a replica branch: a 4/1 diode-connected
``pfet_01v8`` pulled down by an NMOS mirror (4/1 diode, 16/1 sink) that
returns Ictl. The mirror is fed by an uncascoded 10/1 copy on ``vbp`` at a
quarter of Ictl. The feed must not pass through the input cascode, because
with ``vbc`` parked at vdd that cascode is off, no current reaches the
replica, and the bias could rest at zero current. The uncascoded copy
conducts hardest in exactly that state, so the bias always starts. The
replica carried 1.14 to 1.3 times Ictl at every corner with the earlier 7/1
diode. At 32 uA and ``slow_cold`` the stage main devices keep 124 mV over
their vdsat through the timed ramp, the cascodes 581 mV, and the pin sits at 0.45 V (tune bench,
``signoff sim signoff/flocco.toml tune --corner slow_cold``, extracted core).

Power-down clamp
----------------

While pd is high the clamp

- holds the ``ictl`` pin at vss through a 4/0.5 NMOS, so an applied Ictl
  flows to ground,
- pulls ``vbc`` to vdd, which turns the cascodes off, and cuts the replica
  feed,
- pulls ``vbp`` up to its zero-current value through a switched small diode
  (2/1), so that no copy conducts and little charge is parked on it,
- pulls n1 to ground and n2 to vdd.

With n2 high, buffer 2 holds the third reset device on, so n3 rests low
through its own NMOS and nothing contends. Devices that are off in pd use a
channel length of 0.5 um or more where speed allows, for leakage.

Wake-up charge path
-------------------

In pd the clamp holds the pin at vss, and with it whatever capacitance the
control source has. If that charge had to come through the input device at
a wake, ``vbp`` would be pulled far down and every stage source would run at
many times Ictl until the pin reached its running voltage, so the first
periods would be short. With 2 pF at 16 uA and ``fast_hot`` periods 1 and 2
were 60% and 12% short before this path was added.

``flocco_wake`` charges the pin from vdd instead, beside the input device
rather than through it. A small timer keeps the series switch open for a
short window after pd falls (a weak 0.42/6 pfet ramps a 2/2 gate capacitor
until an inverter trips). During that window four high-threshold helper pfets
(60/1 each, 240/1 in all against the input device's 40/1) are diode-connected
onto the pin through full transmission gates, and ``vbp`` is tied to their
gate, so the charge parked on the copies' gates goes into the pin as well.
Far below the pin's running voltage the helpers charge it hard, so the pin
passes that voltage within the window even with 10 pF at ``fast_hot``. Near
it they fall off fast and come to rest about 0.1 V above it (0.800 V against
0.712 V for a diode of the input device's size, at 32 uA, ff, 1.71 V, 125 C,
from the DC operating point of the devices alone),
so a source of a few pF has little charge to drain before the copies carry
Ictl. Standard helpers of the input device's length leave a 10 pF pin short
when the window closes, and shorter standard ones rest higher and hold the
first ring edge back with a few pF on the source (notes "Helper strength
for a 10 pF source" and "Start-up with a few pF on the source"). When the
timer trips, ``join`` rises, the
helpers' gate is pulled to vdd, the series switch closes and the replica
feed is reconnected. In pd the window is closed and nothing conducts.

The ring cannot run inside the window. The replica feed is open, so ``vbc``
stays where pd parked it, at vdd, and the stage cascodes are off. Once the
window closes, the replica brings ``vbc`` down and the ring starts in its
known state, n1 first. So the window holds the ring for a short fixed time,
though not by a park that the bias fights: no replica current flows against
``vbc`` and the pin's charge path does not pass the input cascode. The wake
bench prints the window, from pd falling until ``join`` crosses half the
rail, which is 18.4, 24.8 and 14.0 ns at 16 uA (typical, ``slow_cold``,
``fast_hot``, extracted), and the rows ``hold_edges`` and ``hold_edges_1u``
count the ``ck`` edges inside it, none at any corner. The window costs
start-up time: the first ring edge at 32 uA comes at 1.46, 1.37 and 1.73
periods with the tune bench's 1 pF, and at most 1.52, 1.43 and 1.83 periods
with 2 to 7 pF on the source (row ``startup_csource``), against the limit
of 2. The drawn timer node carries about 20 fF of
wiring, which doubled the window against the schematic until the timer pfet
was made twice as strong, so on the schematic the window is about half as
long as drawn (doc/notes/wake-window-extracted.rst).

The first two ``clk`` periods, which the converter sees, come within 0.070%
of settled with 2 and 10 pF on the source at 16 and 32 uA and every corner,
and every period from the third on at 16 uA within 0.80% with 5 and 10 pF
(wake bench, extracted). At 1 uA with 10 pF the first ``clk`` periods are
within 0.047% with the ideal source (``wake_1u`` bench, extracted). With
10 pF at 32 uA the first masked periods run long (36.1 ns against 28.1 ns
settled at ``fast_hot``, extracted), because the helpers bring the pin a
little above its running voltage. The shortest ``ck`` period of any wake-up
run, 24.1 ns with an 8.7 ns high phase at 32 uA, 10 pF and ``fast_hot`` on
the schematic with the first window (27.8 ns and 9.9 ns extracted now), sets
the constraint of the ready logic.

Output stage and ready logic
----------------------------

The logic and the drivers run from ``vddl``, which a ``pfet_01v8_hvt`` header
(60/0.5) makes from vdd while pd is low, and a weak NMOS clamps ``vddl`` to
vss in pd. NMOS decoupling (180/4) on ``vddl`` supplies the edge current of
the clock tree and the ``clk`` driver. The kit's standard cells leak too much at ``fast_hot`` to stay
powered in pd.

``flocco_ready`` counts the rising edges of its clock after the reset is
released and raises ``rdy`` on the eighth. An integrated clock-gate latch,
transparent while the clock is low, passes the clock to ``gck`` from the
ninth edge on, so no shortened pulse leaves the macro at a wake-up. The
counter then holds at its terminal count.

The logic's clock ``ckbuf`` is ``ck`` through two inverters on ``vddl`` (a
minimum first stage that loads ``ck`` with about 2 fF, and a 2/1 stage for
the logic's seven clock pins). At 1 uA the third stage buffer's output rises
in 3.4 to 5.4 ns, too slow for the kit's flops, which are characterised up to
1.5 ns. The buffer gives edges under 0.3 ns there at every corner.

The counter's reset ``rst_n`` is made on the always-on rail from pd and a
comparator on ``vddl``. It is asserted as soon as pd rises and released only
once ``vddl`` is above about 1.6 V, and before the first ring edge. NMOS
pull-downs on ``clk`` and ``ready`` are held on until the reset is released,
because while ``vddl`` charges, the drivers' last stages run ahead of their
first stages and would pass a pulse.

pd shaper
---------

The ``pd`` pin drives only ``flocco_pd``, and the shaper's output ``pds``
drives the pd ports of the core and the output stage. Without it, a pulse on
the pin shorter than a sleep could clamp the ring and leave the counter
running, so a shortened ``clk`` period reached the converter unmasked (note
"pd pulses shorter than a sleep"). The shaper makes every pulse an all-or-nothing event: it is
ignored and ``clk`` runs on, or it becomes a whole sleep with the counter
reset and eight masked cycles after it.

The shaper takes a pulse only early in a low phase of ``ck``. Its parts, in
signal order:

- An input filter makes ``a``, the inverse of pd, with a weak pull-down
  (0.42/4) on a 1/1 gate, so a pulse narrower than about 1 ns never brings
  ``a`` through the threshold of the next inverter. Its pull-up is strong,
  because pd falling is the wake path.
- A sampling window opens at every fall of ``ck`` and closes about 10 ns
  later. A minimum inverter makes ``nck`` (the only load that the shaper puts
  on the ring), and a second inverter with a weak pull-down (0.42/4 on a 9/2
  gate) makes the slow copy ``ckd``. The window is ``nck`` and ``ckd`` both
  high.
- A NAND latch holds the sleep. It is set by the filtered pd inside the
  window, or by the filtered pd at any time while ``ready`` is low.
- A timer like the core's wake-up timer (a 0.42/6 pfet ramping a 2/2 gate)
  starts when the latch sets, and the latch can be released only once the
  timer is done and pd is low.
- A driver of a 4/0.15 pfet and a 2/0.15 nfet carries ``pds`` to the pd
  ports, about 0.4 pF with their wiring, most of it the ``vddl`` header.
- A NAND of the filtered pd and ``accb`` makes ``track``, low from a request
  until the latch sets, which holds the core's mirror (section Input mirror
  and bias).

Every pfet is a ``pfet_01v8_hvt``, because the shaper stays powered in pd
and plain pfets that are off there leaked 0.85 uA at ``fast_hot`` (note
"Leakage of the pd shaper"). The nfets are plain ``nfet_01v8`` and leak a
few nA.

The window opens with the fall of ``ck``, a few nanoseconds before ``clk``
falls, so a taken pulse sets ``pds`` right at the start of a low phase and
the clamp has the rest of the low phase (about 17 ns or more at 32 uA) to
stop the ring before the next rising edge could start. The window is long
enough to take a pd that a converter raises from a flop on the falling edge
of ``clk`` (``clk`` falls about 2 to 3.5 ns after ``ck``, and the flop and
the filter add about 1.5 ns more), and it closes well inside the low phase,
so a pulse that ends just as the window closes and leaves the latch
undecided for a moment still settles while ``clk`` is low. Like any
sampler, the latch has a narrow case that is not excluded by design: a
filtered pd that ends within picoseconds of the window's close can set it
part way, and a partial set that the latch does not hold would reach
``pds`` as a runt. No run of the sweep met that case.

The window does not close sharply. As ``ckd`` falls, the nfet that it drives
in the set gate weakens and its pfet turns on, so the later a pulse comes in
the window, the longer it must last to be taken. In the sweep at typical
(extracted), a 3 ns pulse that rose 6.4 ns after ``ck`` fell was ignored,
and an 8 ns pulse that rose 7.5 ns after was taken. Squaring ``ckd`` with
two inverters before the set gate would give a sharp close at a fixed
time, and would shrink the range of widths in which the latch can be set
part way. That change was not made. No pulse of 3 ns or less was taken at any
phase in the sweep, although the filter passes pulses from about 1 ns on the
schematic; the wiring on ``a`` likely slows it in the drawn cell, which was
not measured on its own. A pulse that misses the window is simply ignored. One that
comes in the high phase and lasts into the next window is taken there.

While ``ready`` is low, ``clk`` is low whatever the ring does, so pd is taken
at once. That covers pd in sleep, at power-up (the reset generator holds the
counter in reset while ``vddl`` comes up, so ``ready`` is low even if the
ring runs) and during the masked cycles of a wake.

Because the core holds its mirror from the request on, a control current
that is cut together with pd cannot stall the ring before the window. The
ring finishes its period at the current it had when pd rose, the shaper
takes the sleep at the next fall of ``ck``, and the wake masks eight cycles
as usual (rows ``cut_sleep`` and ``cut_sleep_long``, pd raised 12 ns after a
fall of ``ck`` as a 16 uA source with no resistive path is cut). The source
has begun to fall by the time the gate opens, so the last ``clk`` pulse
before such a sleep runs a little long (6.8% at ``slow_cold``, extracted). Only a
current lost with pd low can stall the ring with ``ready`` high. The shaper
then takes pd at the ring's next fall of ``ck``. With the bench source the
ring keeps running at about 5 us a period in that case (note "Start without
pd").

The design deck ``design/pd_shaper_*.sp`` runs the shaper alone on the
schematic, on an ideal ``ck`` of 36 ns with a 12 ns high phase and 0.4 pF on
``pds``.

=========================================== ========= ========= =========
Shaper figure (design deck, schematic)      typical   slow_cold fast_hot
=========================================== ========= ========= =========
Window after the fall of ``ck`` (ns)        10.3      10.3      11.3
Shortest sleep on ``pds`` (ns)              20.0      28.4      14.9
pd falling to ``pds`` falling (ns)          0.85      1.05      0.80
Lowest ``a`` under a 0.6 ns pulse (V)       1.13      1.05      1.31
=========================================== ========= ========= =========

The shortest sleep stays above the 10 ns that the rewake bench proves at
every corner, and a wake costs about a nanosecond more than before. The
window costs power while the ring runs, because ``nck`` and the 9/2 gate on
``ckd`` switch every cycle. The power row at 16 uA read 205.0 uW at typical
with the shaper (wake bench, every leaf extracted), against 195.7 uW in the
last full run before it.

Pins
----

======= ========= ============================================================
Pin     Direction Function
======= ========= ============================================================
vdd     supply    regulated rail, 1.71 to 1.89 V
vss     supply    ground
ictl    sink      control current, 1 to 32 uA drawn out of the pin
pd      input     high stops the oscillator to leakage
clk     output    gated clock for 100 fF
ready   output    high from the eighth ring edge after a wake-up
======= ========= ============================================================

The pins come with these rules.

- pd must be high while vdd ramps and whenever the control current is below
  1 uA. A ring started with all three nodes at ground, as at power-up with pd
  low, can run in its in-phase mode for a few cycles.
- pd may rise and fall at any time. The pd shaper turns every pulse into a
  whole sleep or ignores it (section pd shaper).
- The control current may be cut as pd rises. The core holds the current of
  that moment until the shaper takes the sleep, at most one ring period
  later, so ``clk`` finishes its period and the wake is masked.
- The current source on ``ictl`` may have at most 10 pF. The pin is held at
  vss in pd, and at a wake-up the charge path fills that capacitance, so
  every period from the third on at 16 uA is within 2% of settled with up
  to 10 pF at every corner. At 32 uA with 10 pF the masked periods 3 to 5
  still run up to 5.1% long at ``fast_hot`` and 4.7% long at ff, 1.71 V,
  125 C, which the mask hides.
- The source must settle to within 2% of its current within the eight masked
  periods. The bench's sink of kit transistors, which loses its bias in a
  sleep, takes under 75 ns at 16 and 32 uA, and at 1 uA its mean current
  settles within the first ring period (extracted, doc/notes/transistor-source.rst).
- The source needs compliance down to the pin voltage, 0.45 V at 32 uA at
  ``slow_cold``.
- The first ``clk`` edge comes several hundred nanoseconds after pd falls at
  16 and 32 uA and several microseconds at 1 uA, and ``ready`` one ring
  period earlier. The datasheet gives the delays at each corner.
- ``clk`` is high for about 34% of its period, the high phase of the ring's
  third buffer.

The pd pin drives only the shaper's filter, a 2/0.15 pfet and a 0.42/4
nfet. The shaper's ``pds`` drives the core's pd inverter, the pin clamp and
the stage clamps, the header's 60/0.5 gate and the reset generator, about
0.3 pF in all, most of it the header. Each receiver switches at its own
level, but they all see the sharp edges of the shaper's driver. The pin
bench, which ramps pd over 1 us each way at 16 uA and reads the level at
which each receiver switches, ran before the shaper was added and was not
rerun with it.

The controller example (``benches/controller.sp``) is the control that we
expect a converter to use, built of kit cells on the converter's own supply.
A sleep request is taken by a ``dfrtp`` on the rising edge of ``clk`` and
then by a ``dfrtn`` on its falling edge, whose output raises pd through an
OR gate with the power-on hold. pd therefore rises only while ``clk`` is
low, at the falling edge after the rising edge that took the request, and a
request that comes at any time has a high phase to settle in the first flop.
A wake request clears both flops through their resets, so pd falls at once,
because ``clk`` stands still in pd and no edge could clock it. Its bench
drives the requests from a seeded sequence
(``benches/controller_sequence.py`` writes
``benches/controller_sequence.inc``) of bursts of 16 to 20 estimated ring
periods and sleeps of 10 ns, 100 ns and 1 us, each sleep lasting about two
periods more because the request waits for two ``clk`` edges. The control
source is the sink of kit transistors.

Start-up and stop
-----------------

When pd falls, the clamp releases and the wake-up charge path fills the
source's capacitance and takes up the charge parked on ``vbp`` while the
window holds the ring. When the window closes, ``vbc`` falls from vdd, the
cascodes turn on and n1 starts to ramp, because n2 had been held high and n1
low. n1 crosses V_T and resets n2, which releases n3, and ``ck`` rises when
n3 crosses V_T. The first ``ck`` edge therefore comes about two ramps after
the window, plus the fall of ``vbc``, at every restart. This fixed
sequence is the known phase, and it is why no bench needs an initial
condition. The first periods are within 2% of the settled period from the
third on at 16 uA.

At the same time the header raises ``vddl``, and the reset generator
releases ``rst_n`` once ``vddl`` is up, 32 ns or more before the first
ring edge at 32 uA (``reset_release``, extracted). ``ready`` rises on the eighth ``ck`` edge and ``clk`` carries the
ninth and every later edge, so ``ready`` leads the first ``clk`` edge by one
ring period.

When the shaper raises ``pds``, ``rst_n`` is asserted at once, the clock gate
closes, the pull-downs take ``clk`` and ``ready`` low, and the clamp stops the
ring in its restart state. ``vddl`` collapses within about a microsecond.

Model
-----

``model/flocco.va`` stands in for the core in behavioural runs, such as the
logic bench. It carries the ring's phase, in cycles, as the voltage of an
internal capacitor node charged at the ring frequency, and ``ck`` is a
smooth function of that phase, so the model has no events. A period is
three ramps and three fixed delays, which gives

    f = I / (Q + D I),

with I the current into the pin, Q the charge of three ramps and D the
three buffer and reset delays. The pin is the mirror's input diode,
I = beta (vdd - vdrop - V(ictl))^2, so the model charges the bench
source's capacitance at a wake like the circuit does. While ``pd`` is high
the phase is held at a start value, and ``ck`` is held low. After ``pd``
falls the phase waits for a fixed start time, which stands for the wake-up
window and the fall of ``vbc``, and then runs, so the first ``ck`` edge
comes that time plus a fitted number of periods after ``pd`` falls.

The ``model`` bench fits Q, D, beta, vdrop, the start time and the start
periods to the macro with its extracted core at 2, 8 and
24 uA at each corner, and compares the frequency at 4, 16 and 32 uA. It
prints the difference of the first ``ck`` edge there too, which no row
judges (doc/notes/model-start-time.rst). The current in the fit is the current that
reaches the pin, the set current plus the pin voltage over the source's
10 Mohm. A gain with a quadratic bend, g I (1 - k I), also meets the 3%
limit but errs twice as much (doc/notes/model-fit.rst). The model's
defaults are the fit at typical. ``make datasheet`` draws its tuning curve
at 0.5 uA steps at each corner from the parameters of the last run.

Model of the whole macro
------------------------

For chip-level runs we give the whole macro as one subcircuit,
``flocco_behav`` in ``model/flocco_macro.spice``, with the six pins of
``flocco`` in the same order. It holds the ring model, the ready logic as
XSPICE digital primitives and two output drivers, so an integrator needs
only the compiled ring model, with no Icarus and no kit models. The logic
reads ``ck`` and ``pd`` as shares of the rail, with the threshold at one
half. A shift register of eight flops, fed with a constant one, counts the
rising edges of ``ck`` and raises ``rdy`` on the eighth. A latch that is
transparent while ``ck`` is low passes ``rdy`` to the clock gate, so the
ninth edge is the first that reaches ``clk``, as in the RTL. pd clears the
flops and the latch. Each output is a resistor switched to vdd or to vss,
so its edges slow with the integrator's load as the drivers' do, and both
outputs sit at vss in pd.

The ring model takes a ``duty`` parameter for the high share of ``ck``.
Its default of 0.5 leaves the ``model`` and ``logic`` benches as they were,
and the whole-macro model sets it to the ring's own share of about 0.34.

The ``macro_model`` bench fits the ring model with the ``model`` bench's
own functions, on the macro with its extracted core and output stage at 2,
8 and 24 uA. From the same records it takes the duty, the delay from a
``ck`` edge to its ``clk`` edge less the driver's own half-swing time, and
the driver resistances from the 10 to 90% edges on the bench's loads
(100 fF on ``clk``, 10 fF on ``ready``). The edges come from the 24 uA
record, whose time step is the finest. The bench then runs the model and
the transistors from pd falling to the first ``clk`` edge at 1, 16 and
32 uA, and the row ``macro_model`` allows an error of 5% in that delay at
each current. Each transistor record ends at 1.1 times the model's delay,
so a model that is more than 10% early fails for want of an edge, and the
bench checks that exactly nine ``ck`` edges come before that ``clk`` edge.
At 1 uA the delay is about nine ring periods, so this row also checks the
ring model's tuning curve below the currents that the ``model`` row
compares.

The fit and the comparison at each corner in the tables below came from
``signoff run signoff/flocco.toml`` in a clean clone of these sources (CI's
``make check``), on the extracted core, output stage and routed logic. A
first trial on the extracted core and output stage with the logic's netlist
gave the same delays within 0.6 ns, except a ``clk_delay`` 0.3 to 0.5 ns
shorter, which the routed block's wiring adds. On the trial's netlists a run
took about 3.5 minutes on one core at ``slow_cold``, 1.8 minutes of it for
the three fit runs and 73 s for the transistor wake at 1 uA. The transistor
wakes step at 0.5 ns. At 1 uA and typical a step of 0.2 ns moved the delay
by 0.16 ns of 7970 ns and took 132 s instead of 60 s, and the count of nine
``ck`` edges before the first ``clk`` edge would catch a counter that lost
an edge to the step.

================================ =========== =========== ===========
Delay from pd to the first clk   typical     slow_cold   fast_hot
================================ =========== =========== ===========
1 uA, transistors (ns)           8029        10036       6237
1 uA, model (ns)                 8173        10257       6334
16 uA, transistors (ns)          624.7       767.1       499.4
16 uA, model (ns)                624.4       765.7       500.1
32 uA, transistors (ns)          344.3       424.1       275.2
32 uA, model (ns)                350.7       429.4       282.4
Worst error (%)                  1.87        2.20        2.59
================================ =========== =========== ===========

The model is late at 32 uA by 5 to 7 ns at every corner, because the start
time and start periods are a two-term fit of a lag that is not quite a fixed
time plus a share of a period (doc/notes/model-start-time.rst). At 1 uA it
is late by 1.6 to 2.2%, where the tuning curve runs below its fit currents.

The fitted parameters below are the defaults of ``flocco_behav`` at
typical, and ``model/flocco_macro_corners.spice`` wraps them as
``flocco_behav_typical``, ``flocco_behav_slow_cold`` and
``flocco_behav_fast_hot`` (``make macro-model-corners`` writes it from a
run).

================================= =========== =========== ===========
Parameter                         typical     slow_cold   fast_hot
================================= =========== =========== ===========
``cycle_charge`` (pC)             1.002       1.213       0.790
``cycle_delay`` (ns)              5.04        7.34        3.59
``start_time`` (ns)               28.5        22.1        29.1
``start_periods``                 0.811       0.929       0.905
``beta`` (uA/V2)                  420         648         287
``vdrop`` (V)                     0.896       1.048       0.701
``duty``                          0.343       0.345       0.343
``clk_delay`` (ns)                2.18        3.16        1.72
``clk_rise_ohms`` (kohm)          3.04        3.79        2.78
``clk_fall_ohms`` (kohm)          2.17        2.50        2.07
``ready_ohms`` (kohm)             21.4        26.4        19.4
================================= =========== =========== ===========

The ``clk`` resistances give the drivers' 10 to 90% edges on 100 fF (0.67
and 0.48 ns at typical). The ``ready`` resistance of 19 to 26 kohm was
fitted on 10 fF only. It is well above the on-resistance of the last
stage's 2/1 pfet, so the edge there likely comes mostly from the minimum
first stage, and on a larger load the model's ``ready`` edge will slow more
than the macro's. No run with a larger load was made.

The logic samples ``ck`` at the simulator's time points, so the model's
``clk`` edge can come up to one time step late. The bench steps at
0.5 ns at most. The XSPICE flops also keep their state from one analysis to
the next, so a deck that runs several transient analyses must ``reset``
between them (doc/notes/xspice-state-between-runs.rst).

Verification of the logic
-------------------------

The ``logic`` bench runs ``rtl/flocco_ready.sv`` in Icarus under ngspice's
``d_cosim``, clocked by the ring model through a threshold at half the rail,
with ``rst_n`` following ``pd``. A seeded sequence of 16 wakes at 1 and
32 uA covers every pairing of the current, a sleep entered in the high or
the low phase of ``ck``, and a sleep shorter than a period, of 0.2 to 2 us,
or of 8 to 15 us. The checker counts every wake in which ``rdy`` does not
rise between the eighth and the ninth ``ck`` edge, ``gck`` misses or adds a
pulse against ``ck`` from the ninth edge on, or a ``gck`` pulse is more than
0.5 ns shorter than its ``ck`` pulse. A second part, an Icarus testbench,
starts from power-up with every state unknown, asserts ``rst_n`` with ``ck``
low, high and unknown, and counts every X or Z on ``gck`` and ``rdy``. The
bench prints the sum as ``failures``.

The ready logic also goes through the stock OpenROAD flow for sky130hd
(``flow/``), with the slow Liberty at -40 C and 1.60 V and the fast one at
-40 C and 1.95 V, and a 5% derate. Its clock is the shortest ``ck`` period
and high phase that any wake-up run shows, the masked periods included,
with about a third of margin: a 16 ns period with a 5.6 ns high phase,
against 24.1 ns and 8.7 ns at 32 uA, 10 pF and ``fast_hot`` on the core's
schematic. The datasheet gives the shortest period and high phase of the
sign-off run at each corner. The ``flow`` bench
judges the routed block's timing and routing, and the transistor benches
simulate its extracted layout, whose schematic is the flow's final netlist
with the clock tree, hold buffer, taps, decaps and fill
(doc/notes/flow.rst).

Budgets
-------

================================= ======================= ==================
Quantity                          Budget                  Specification
================================= ======================= ==================
f(32 uA) at ``slow_cold``         23 MHz or more          20 MHz or more
Linearity, 4 to 32 uA             3% of f(32 uA)          5% (2% stretch)
Supply shift at 16 uA             5%                      10%
Frequency sigma at 16 uA          1.5%                    2%
Power at 16 uA, typical           160 uW                  400 uW
Leakage at ``fast_hot``           300 nA                  500 nA
``ictl`` pin at 32 uA, slow_cold  0.4 V or more           none
Start-up                          1.5 periods             2 periods
================================= ======================= ==================

In the macro with its extracted core and output stage, f(32 uA) at
``slow_cold`` is 22.39 MHz, short of its budget because the layout adds
about 43 fF to each ring node, half of it capacitance that the extraction
books on the MIM units and that does not exist (``signoff run
signoff/flocco.toml``). The leakage budget splits into 200 nA
for the core, 50 nA for the header and
clamps and 50 nA for the gated logic and drivers. The power at 16 uA is mostly
bias current (six branches from vdd, about 84 uA), and the design sits above
its own budget there, within the specification's limit.

Layout of the core
------------------

The core is drawn by one Magic script from the kit's device generators. Each
device is a generator cell placed by its centre, and the wires are painted at
written coordinates. The core measures 84.6 um by 109.8 um (9291 um2). The
devices sit in rows. Every row has metal2 buses below it for its sources and drains and, where the gates differ, above it for
its gates. Every net that leaves its row has a metal3 spine on the left side
of the core, and each bus runs from its spine to the end of its row.

============================== ==================================================================
Group                          Matching
============================== ==================================================================
mirror row                     input device, three stage sources and replica feed as 10/1 pairs
                               of 5 um fingers, interdigitated I 1 2 3 3 2 1 I R I 1 2 3 3 2 1 I
                               about the replica feed, with a whole dummy pair at each end at
                               the unit pitch
cascode row                    input cascode and three stage cascodes as 5/0.5 pairs, each under
                               its own mirror pair at the same 3.4 um pitch, so that the source
                               strips drop straight down, with a dummy at each end and a dummy
                               pair under the replica feed
MIM array                      twelve units in three columns of four, one column a stage in the
                               order n3 n2 n1 from the left, bottom plates on vss
stage cells                    one identical cell a stage (reset device, trip inverter, output
                               inverter), each at the foot of its own column
bias rows                      replica, switches and clamps, one row of pfets and one of nfets
wake-up rows                   the helper diode as four hvt 60/1 quarters, two under the bias rows
                               and two under the timer row, and the hold timer, charge window and
                               switches in a row under the ring wiring
hold gate                      the mirror's transmission gate and its inverter left of the mirror
                               row, so that ``vbp`` is only the gate strap and a short link
============================== ==================================================================

The wells are tied by tap strips along each row, and every diffusion lies
within 15 um of a tap. The three ring nodes have no spines. Each node bus
is on metal3, runs from its first cascode to its own column, and has a vdd
bus on each side, so the three nodes see the same quiet neighbours and none
runs beside ``diode`` or ``vbc``. A metal4 strap takes each node from its bus
through the column's top plates to its stage cell. The array is not
common-centroid, so a gradient across it shows up as a difference between
the stage capacitors. The note on the core redraw gives the extracted
capacitance before and after. The ports ``vdd vss ictl pd track ck`` are
labelled on the spines at the top edge of the core, and a vss spine runs
between the ``ck`` and ``pd`` spines.

Every via that carries the mirror's, the bias or the ring's current has at
least four cuts, and each stage returns its reset pulse to the MIM plane
through a via stack of its own. At 32 uA and 125 C the busiest tie, the
mirror's supply, uses 22% of its derated rating. The note "Via arrays,
mirror dummies and a ck shield in the core" gives every tie with its current
and cuts.

Layout of the output stage
--------------------------

``layout/flocco_out.tcl`` draws the output stage in the same way, from the
kit's device generators at written coordinates, with no router. The cell is
6610.2 um2. The ``vddl`` decoupling lies in a row of three 60/4 NMOS devices
at the bottom, on the ``vss`` rail, under a 1.6 um ``vddl`` strap. Above it
are the pfet row, which holds the header and the hvt devices of the reset
generator in one well on vdd, and the clock buffer and the drivers in their
own well on ``vddl``, and then the nfet row. The header and the drivers land
on the strap right over the decoupling. Source, drain and gate strips rise
on metal1 to metal2 buses in channels between the rows, each net that spans
channels has a metal3 spine at the left edge, and the ports are labelled on
metal3 at the top edge.
``signoff run signoff/flocco_out.toml`` passes DRC, LVS and extraction on
it, and its bench ``out`` wakes the macro at 16 uA with the extracted stage
and masks eight cycles at every corner. The wiring adds about 25 to 40 fF
to each inner net of the reset generator, which set the sizes of its
comparator (doc/notes/output-stage.rst).

``layout/flocco_pd.tcl`` draws the pd shaper the same way, as one row of
nfets over one row of hvt pfets in one well, each with its tap strips. The
strips and gates rise on metal1 to metal2 tracks below and above each row.
Nets whose spans do not meet share a track (``pack_tracks`` in
``layout/draw.tcl``), so the four channels stay a few tracks high for 25
nets. A net that meets two channels has a metal3 jumper beside its devices,
and the ports have metal3 spines at the left edge, labelled at the top. The
cell measures 60.9 by 40.0 um. It passes LVS (``signoff extract
signoff/flocco.toml flocco_pd``) and Magic's antenna check (``make
build/antenna/flocco_pd.txt``), and DRC as part of the macro.

Layout of the ready logic
-------------------------

The ready logic is the routed block of the stock OpenROAD flow, 17.48 by
19.72 um, with a power grid of our own. Its signals are routed on metal1 to
metal3, and one metal4 strap of ``vddl`` and one of ``vss`` cross the whole
die as its supply pins, so the macro can reach it with its own wires on
metal2 and metal3 and its supply feeds on metal4. The four signal pins sit
at fixed points on metal2 at the bottom edge. doc/notes/flow.rst gives the
pin rectangles. The block is extracted in ``signoff/flocco.toml`` like the
drawn leaf cells, so every row there runs on extracted leaves.

Layout of the macro
-------------------

``layout/flocco.tcl`` places the core and the output stage side by side and
the routed block of the ready logic and the pd shaper over the output stage,
wires their few
nets at written coordinates and writes the macro's GDS and LEF abstract
(``make macro``). The block is flipped upside down, so that its pins face a
channel of metal2 tracks above the cells. Each net rises on metal3 from its
port to its track, so no two wires on one layer cross, and nothing is drawn
over the core's MIM array. The vdd and vss rings are on metal4, vss inside,
and the block's metal4 straps are extended up to the vss ring and to the
``vddl`` track. The six pins are on metal3 at the top edge.

=========== ======= =================================================
Pin         Layer   Place
=========== ======= =================================================
``vdd``     metal3  top edge, over the outer ring's corner
``vss``     metal3  top edge, over the inner ring's corner
``pd``      metal3  top edge, above the core's ``pd`` spine
``ictl``    metal3  top edge, above the core's ``ictl`` spine
``clk``     metal3  top edge, above the output stage's ``clk`` spine
``ready``   metal3  top edge, above the output stage's ``ready`` spine
=========== ======= =================================================

The macro measures 193.88 um by 151.75 um (29421.3 um2). Its configuration
``signoff/flocco_macro.toml`` judges it as one drawn cell against a flat
schematic of the top level with the flow's final netlist of the logic
(clock tree, hold buffers, taps and fill), checks the LEF, and wakes the
whole extracted macro at 16 uA in the bench ``macro``. The note on the top
level gives the routes of each net.
