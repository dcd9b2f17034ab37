FLOCCO datasheet
================

FLOCCO is a current-controlled ring oscillator hard macro on SKY130 that
clocks a duty-cycled buck converter. A control current of 1 to 32 uA drawn
out of ``ictl`` sets the frequency, which is linear in the current and spans
about 1 MHz at 1 uA to 20 MHz or more at 32 uA. The ring has three
current-load stages, each charging a MIM capacitor with a copy of the
control current until a buffer trips and resets the next stage, so the
frequency is about I/(3 C V_T). While ``pd`` is high the macro draws only
leakage. When ``pd`` falls the ring restarts in the same phase every time,
``clk`` stays low for the first eight ring cycles, and ``ready`` rises one
ring period before the first ``clk`` edge. The FLOCCO design description
explains the circuit and the reasons for its sizes.

Pins
----

======= ============ ========================================= ===============================================
Pin     Direction    Description                               Rules
======= ============ ========================================= ===============================================
vdd     supply       regulated rail                            1.71 to 1.89 V
vss     supply       ground
ictl    current sink control current, drawn out of the pin     1 to 32 uA, from a source of at most 10 pF with
                                                               compliance down to the pin voltage at 32 uA,
                                                               settled within the eight masked periods
pd      input        high stops the oscillator to leakage      high while vdd ramps and while the control
                                                               current is below 1 uA
clk     output       gated clock, high for about a third of    100 fF load, low in pd and for eight ring
                     its period                                cycles after pd falls; first edge 6.2 to
                                                               10.0 us after pd falls at 1 uA, 278 to
                                                               760 ns at 16 and 32 uA with 2 pF
ready   output       high from the eighth ring edge after a    low in pd; rises 5.5 to 8.9 us after pd
                     wake-up                                   falls at 1 uA, 250 to 678 ns at 16 and
                                                               32 uA with 2 pF, one period before clk
======= ============ ========================================= ===============================================

Pin rules
---------

``pd`` must be high while vdd ramps and whenever the control current is
below 1 uA. A ring that starts with all three nodes at ground, as at
power-up with ``pd`` low, runs in its in-phase mode for one or two cycles
before it falls into the normal order, and a counter on ``clk`` could see a
spurious edge.

``pd`` may rise and fall at any time, and a pulse of any width either
leaves ``clk`` untouched or gives a full masked restart. The pd shaper
passes a pulse to the core and the output stage only if, after an input
filter, it is high within about 10 ns after a fall of the ring's ``ck``,
which comes 1.7 to 3 ns before ``clk`` falls. A pulse that is
taken raises the internal pd at the start of a low phase of ``clk`` and
holds it until the shaper's shortest sleep is over and pd is low, so the
counter is always reset and eight cycles are masked again. A pulse that is
not taken is ignored. While ``ready`` is low (in pd, at power-up and during
the masked cycles) a pulse is taken at once.

A flop on the falling edge of ``clk``, as in the controller example, raises
pd inside the window, so the sleep starts at that edge. A pd that rises
anywhere else sleeps at the next fall of ``clk``, up to one period later,
and a pulse that is over before then is ignored. The earlier rule that pd
rises only while ``clk`` is low is dropped, because the shaper never lets a
rise in the high phase reach the output stage.

The control current may be cut at the moment pd rises, as a converter that
switches its bias off with its sleep request does. While a request waits for
the window the core holds its mirror's gates, so the ring runs on at the
current of that moment, the sleep starts at the next fall of ``clk`` and
the wake masks eight cycles as usual. The last ``clk`` pulse before that
sleep can run up to 7% long, because the held current is the one of the
moment the request reaches the core, a few nanoseconds after pd rises. The rows ``cut_sleep`` and
``cut_sleep_long`` raise pd 12 ns after a fall of ``ck``, just after the
window, as a 16 uA source with 2 pF and no resistive path falls to zero in
20 ns, and wake the macro 20 ns after the current has come back (sleeps of
100 ns at every corner, and of 300 ns and 3 us at ``slow_cold``).

=========================================== ========= ========= =========
pd shaper (design deck, schematic)          typical   slow_cold fast_hot
=========================================== ========= ========= =========
Window after the fall of ``ck`` (ns)        10.3      10.3      11.3
Shortest sleep (ns)                         20.0      28.4      14.9
Added delay from pd falling (ns)            0.85      1.05      0.80
=========================================== ========= ========= =========

The added delay counts from pd falling at the pin to the internal pd falling
into 0.4 pF, and it adds to the wake latency of the pin table. The design
deck is ``design/pd_shaper_*.sp`` (the shaper alone on an ideal ``ck``). On
the extracted shaper the timer node carries its wiring, so the shortest
sleep is longer there (pulse sweep under Results).

The pulse bench drives pd through the kit buffer of the benches with pulses
of 0.3, 1, 3, 8 and 15 ns at four phases after a ``clk`` rise, at 32 uA on
the whole macro with every leaf extracted. It runs in two halves at each
corner, the two phases in the high phase of ``clk`` and the two in the low
phase, ten pulses each. Each pulse comes after 3.5 quiet ``clk`` periods with
``ready`` high, and the row ``pd_pulses`` counts the unmasked ``clk``
periods more than 2% off the settled period, the partial ``clk`` pulses and
the wakes that mask other than eight cycles. Widths are measured at the pin
and phases as a share of the settled period after the ``clk`` rise. The
tables "pd pulse sweep at 32 uA" and "Each pulse" under Results give the
counts and every pulse's outcome from the sign-off run.

A pulse is taken when it covers the window after a fall of ``ck``, which
comes 1.7 ns (``fast_hot``) to 3 ns (``slow_cold``) before the fall of
``clk``, near the phase 0.3. Pulses that start in the high phase are taken
once they last into the window, and a pulse late in the low phase that ends
before the next window is ignored. Pulses of 3 ns or less were taken at no
phase. The filter passes pulses from about 1 ns on the schematic, and on
the extracted shaper the wiring on its node likely makes it slower, and the
window closes gradually (design description, section pd shaper).

The rewake bench wakes the macro at 32 uA after a burst and a 10 ns pd
pulse, which the shaper holds for its shortest sleep, with ``vddl`` still
up, after a 100 ns sleep that leaves ``vddl`` partly discharged, and after a
1 us sleep in which ``vddl`` collapses, and the counter must be reset in
every case, so that exactly eight ring cycles are masked again (rows
``rewake_short``, ``rewake_mid`` and ``rewake_long`` under Results).

The source on ``ictl`` may have up to 10 pF. The pin is held at vss in pd,
and at every wake a charge path beside the input device fills that
capacitance in a window of 14.0 to 24.8 ns after pd falls, in which the ring
does not run, so the first ``clk`` periods stay within 2% of settled (row
``first_clk``, at 2 and 10 pF, 16 and 32 uA), and every period from the
third on at 16 uA settles within 2% with 5 and 10 pF (row
``settle_csource``). The first ring edge at 32 uA comes within 2 settled
periods with 2 to 7 pF (row ``startup_csource``). At 32 uA with 10 pF the
masked periods 3 to 5 still run up to 5.1% long at ``fast_hot`` and 4.7%
long at ff, 1.71 V, 125 C (wake bench, extracted), which the mask hides.

The source must settle to within 2% of its current before the eight masked
periods are over. A cascoded NMOS sink of kit transistors, which loses its
bias in a sleep, recovers within 75 ns at 16 and 32 uA at every corner, and
at 1 uA its mean current settles within the first ring period at typical
and ``fast_hot`` (``make source-recovery``, extracted core and output
stage). At 1 uA and ``slow_cold`` that run gave no figure, because the
bench's record is too short for the sink, which runs 19% below its set
current. The rewake rows at 32 uA run with the sink as well as with the
ideal source.

The first ``clk`` edge comes a fixed number of ring periods after pd falls,
about nine periods plus the first ramps, and ``ready`` one period earlier.
The table of bench figures under Results gives both delays at 1, 16 and
32 uA at each corner.

The source must keep its current down to the ``ictl`` pin voltage at
32 uA, which is lowest at ``slow_cold`` (0.45 V). The pin table under
Results gives the pin voltage from 1 to 32 uA at each corner.

``pd`` is a CMOS input that drives only the shaper's filter, a 2/0.15 pfet
and a 0.42/4 nfet, 22 to 24 fF in all. A ``pd`` below 0.57 V wakes the
macro and a ``pd`` above 1.34 V puts it to sleep at every corner (pin
table, ``make pins`` with the shaper). Drive pd from a kit cell with edges
of a few nanoseconds or less.

Controller example
------------------

``benches/controller.sp`` is the control that we recommend, of kit cells
on the converter's own supply. A sleep request is taken by a flop on the
rising edge of ``clk`` (``dfrtp``) and then by a flop on its falling edge
(``dfrtn``), whose output raises ``pd`` through an OR gate with the
power-on hold. A wake request clears both flops through their resets, so
``pd`` falls at once. Its bench runs a seeded sequence of three bursts and
sleeps at 16 and 32 uA at every corner, with the sink of kit transistors as
the control source. The rows ``controller_wakes`` and
``controller_pulses`` count the wakes that do not mask exactly eight cycles
and the partial or short ``clk`` pulses, and both are 0 at every corner
(under Results). The sleeps lasted 37 to 1093 ns. ``make controller-1u``
runs the same sequence at 1 uA outside CI, on the same extracted leaves. In
its last complete run, on the sources before the high-threshold wake-up
helpers, every one of the four wakes masked eight cycles with no partial or
short ``clk`` pulse at every corner, with sleeps of 266 ns to 2.24 us. On
these sources it finished at ``slow_cold`` only, where the four wakes again
masked eight cycles with no partial or short ``clk`` pulse (sleeps of
409 ns to 2.16 us). At typical and ``fast_hot`` ngspice reached the run's
30-minute time-out, so those corners have no figure.

Operating conditions
--------------------

The macro works from a regulated rail of 1.71 to 1.89 V at -40 to 125 C.
Every row holds at the three sign-off corners below. The supply bench
also runs each corner at -40, 27 and 125 C across the whole rail.

============= ======= ====== ====== ===========
Corner        Process Supply Temp.  R and C
============= ======= ====== ====== ===========
``typical``   tt      1.8 V  27 C   typical
``slow_cold`` ss      1.71 V -40 C  high
``fast_hot``  ff      1.89 V 125 C  low
============= ======= ====== ====== ===========

Every bench surrounds the macro in the same way. The control current is an
ideal sink behind 10 Mohm and 1 pF, or, in the rows run at ``tsource`` = 1,
a cascoded NMOS sink of kit transistors that loses its bias in pd. ``pd``
comes from a kit buffer, ``clk`` drives 100 fF and ``ready`` 10 fF.

Curves
------

.. figure:: tuning.png

   Frequency against the control current set at the bench source, at the
   three corners. The markers are the tune bench's runs on the extracted
   core and output stage, with the logic as its Yosys netlist, and the
   lines are the model's curve at 0.5 uA steps with the parameters that the
   model bench fitted. The plot names both run folders.

.. figure:: wakeup.png

   One wake-up at 16 uA and typical, from the wake bench on the extracted
   core and output stage, with the logic as its Yosys netlist. ``ck`` is
   the core's own output. ``ready`` rises on the eighth ``ck`` edge and
   ``clk`` carries the ninth and every later edge.

.. figure:: supply.png

   Frequency at 16 uA against the rail, one panel a process corner and one
   line a temperature, from the supply bench on the extracted core and
   output stage, with the logic as its Yosys netlist.

Results
-------

The tables and curves come from ``signoff run signoff/flocco.toml`` as
``make check`` ran it in a clean clone of these sources (with the high-threshold
wake-up helpers), in the way CI runs it, which ended ``SIGNOFF PASS``
on all four configurations, and were drawn from that run by ``make
datasheet``. The ``pd`` figures of the pin table come from ``make pins`` on
the same sources.

.. include:: datasheet_results.rst
   :end-before: .. model-parameters

Note that signoff labels every figure of these benches "schematic",
because the benches' own kit cells (the buffer that drives ``pd`` and the
controller example's flops) have no layout. The macro's four leaf cells
inside them are the extracted netlists of their layouts, and the tables read
each run's netlists and say so. The ``model`` bench takes the core extracted
and the other two leaves from their netlists. The routing and timing rows of
the ready logic come from its routed block, and the ``logic`` row from RTL
simulation.

Model
-----

The Verilog-A model (``model/flocco.va``) stands in for the core in
behavioural simulations. It holds the ring's phase on a capacitor node and
runs at f = I / (Q + D I), a period of three ramps of charge Q plus a fixed
delay D, with I the current into the pin. The first rising ``ck`` edge
comes a fitted number of periods after ``pd`` falls. The pin follows the
mirror's input diode, I = beta (vdd - vdrop - V(ictl))\ :sup:`2`. The model
bench fits the parameters to the macro with its extracted core at 2, 8 and
24 uA at each corner and compares the frequency at 4, 16 and 32 uA, where
the row ``model`` allows 3%. The model's defaults are the fit at typical.

.. include:: datasheet_results.rst
   :start-after: .. model-parameters

For chip-level simulation ``model/flocco_macro.spice`` holds
``flocco_behav``, the whole macro as one subcircuit with the pins of
``flocco``: the ring model, the ready logic as XSPICE digital primitives
and the two output drivers, and ``model/flocco_macro_corners.spice`` wraps
its fit at each corner. The row ``macro_model`` holds its delay from pd
falling to the first ``clk`` edge within 5% of the transistors' at 1, 16
and 32 uA (1.87, 2.20 and 2.59% at worst at typical, ``slow_cold`` and
``fast_hot``). The README shows how to compile and include it.

Layout
------

.. figure:: layout.png

   The drawn core, 84.6 by 109.8 um (9290.8 um2).

.. figure:: layout_out.png

   The drawn output stage, 6610.2 um2.

From the top, the core holds the mirror row, the cascode row, the bias
pfets and nfets, the wake-up charge path and the three identical stage
cells, each at the foot of its own column of four MIM units. The output
stage holds the ``vddl`` decoupling at the bottom under a wide ``vddl``
strap, then a row of pfets, with the header and the reset generator in a
well on vdd and the clock buffer and the drivers in a well on ``vddl``, and
a row of nfets. ``signoff run
signoff/flocco_core.toml`` and ``signoff run signoff/flocco_out.toml`` pass
DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction on
each cell. The extracted core alone holds ``range_high`` (22.5 MHz at
``slow_cold``), and the bench ``out`` wakes the macro at 16 uA through the
extracted output stage and masks eight cycles at every corner. The ready
logic is the routed block of the OpenROAD flow, 17.48 by 19.72 um, which is
extracted with the other leaf cells. The pd shaper, 60.9 by 40.0 um, is a row
of nfets over a row of hvt pfets, drawn the same way as the output stage.

.. figure:: layout_macro.png

   The whole macro, 193.88 by 151.75 um (29421.3 um2).

The macro places the core and the output stage side by side and the routed
block of the ready logic and the pd shaper over the output stage, with vdd and vss rings on
metal4 and the six pins on metal3 at its top edge. Its GDS and LEF abstract
come from ``make macro``. ``signoff run signoff/flocco_macro.toml`` passes
DRC, LVS and the LEF check on the whole macro, and its bench ``macro`` wakes
the whole extracted macro at 16 uA and masks eight cycles at every corner.

What was not run
----------------

- No row of ``signoff/flocco.toml`` runs on the whole extracted macro. The
  whole macro's own configuration runs one row, ``function``, on it.
- The specification asks for leakage and mismatch on the schematic. Both
  run on the extracted core and output stage, which is stricter. Mismatch
  runs at typical only, with 40 samples in the row. A 200-sample run
  (``make mismatch-long``) gave a sigma over mean of 0.0136 on both the
  schematic and the first drawn core; it was not rerun on the redrawn core.
- Power runs at typical only, and leakage at ``fast_hot`` only, as the
  specification gives them.
- The first ``clk`` periods at 1 uA with 5 and 10 pF and with the transistor
  sink (``make wake-1u-csource``), the sink's recovery (``make
  source-recovery``) and the sweep of the source capacitance (``make
  csource-sweep``) ran outside CI before the routed block was drawn in, and
  were not rerun on it, except the transistor sink at ``slow_cold`` with 5
  and 10 pF, which ran on the routed block before the pd shaper. None of them
  was rerun with the shaper.
- The benches at the crossings of the specification's ranges (fast and hot
  at low supply, slow transistors with fast passives, fast transistors with
  slow passives) ran the tune, wake, leak, rewake and 1 uA wake benches on
  the first drawn core, but not the supply and mismatch benches, and were
  not rerun after the redraw.
- A control current source with no resistive path runs only in the rows
  ``cut_sleep`` and ``cut_sleep_long``, at 16 uA with the current cut as pd
  rises. A current lost while pd stays low was not run with such a source,
  and neither was a cut at 1 or 32 uA.
- The ring model is compared with the transistors in frequency by the
  ``model`` row, and the whole-macro model in its delay from pd falling to
  the first ``clk`` edge by the ``macro_model`` row. Neither models the
  supply current, the pd capacitance or leakage, and the ``ready`` driver of
  the whole-macro model was fitted on 10 fF only.
- The controller example at 1 uA (``make controller-1u``) runs outside CI,
  and was not rerun with the pd shaper.
- The droop rows with the output stage's wiring resistance extracted (``make
  droop-rc``) ran at typical only, on the redrawn output stage before the pd
  shaper (note "Antennas, vddl decoupling and a pd shield in the drawn output
  stage").
- The pd figures of the pin table come from slow ramps of 1 us.
- The pulse sweep runs at 32 uA only. Pulses at 1 and 16 uA, where the low
  phase is longer and the window the same, were not run.
- The whole-macro model ``flocco_behav`` does not model the pd shaper. It
  takes pd as it comes, with no window, filter or shortest sleep.
