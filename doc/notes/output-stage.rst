Output stage
============

``flocco_out`` powers the clock-ready logic and the output drivers from a
gated rail, makes the logic's reset, and holds the outputs low in pd. It
contains four parts:

- a ``pfet_01v8_hvt`` header (W = 60 um, L = 0.5 um) from ``vdd`` to
  ``vddl``, with its gate on ``pd``, a weak NMOS clamp that holds ``vddl``
  at ``vss`` while pd is high, and NMOS decoupling (W = 180 um, L = 4 um)
  on ``vddl``,
- a reset generator on ``vdd`` that drives ``rst_n``,
- a two-stage driver for ``clk`` (100 fF) and a two-stage buffer for
  ``ready``, both on ``vddl``,
- NMOS pull-downs on ``clk`` and ``ready``, on while the reset is asserted.

The figures of the sections from Wake-up to Leakage share come from the
schematic and name the deck and corner that made them. They were made with
an earlier circuit (a 40 um header, no decoupling, and a reset generator
built from a sense inverter and two delay stages) and have not been rerun
since. The decks are run by hand from a work folder, for example ``cd
build/design/top && ngspice -b ../../../design/out_top_fast_hot.sp``, after
``make netlists``. The drawn stage and its figures are in the last section.

Gated rail
----------

With pd high the header is off and the standard cells, the drivers and their
wells see no supply, so they leak nothing. A single-device run at
``fast_hot`` (not kept as a deck) put the header's channel current in the pA
range at L = 0.5 um, so it leaks mostly through its drain junction. That junction current flows into ``vddl``, and
with nothing to sink it the rail would float to some level set by the
logic's own leakage. The driver's PMOS could then source current into
``clk`` against its pull-down, and the comparator of the reset generator
would sit at an undefined input. The clamp (W = 0.42 um, L = 1 um, about
50 uA at mid-rail) therefore pins ``vddl`` to ``vss`` in pd. Its length
keeps the crowbar through the header short and small at pd edges.

Note that pd drives the header's gate directly, which adds about 0.2 pF to
the pd pin (an estimate from the gate area, not a simulated figure).

Reset generator
---------------

A reset made on ``vddl`` from pd would already see pd low when the rail
comes up. Its output would rise with the rail, the flops would never see an
asserted reset at a working supply and could wake at the terminal count,
which would let the first ring edge through. The reset is therefore made on
the always-on rail:

    rst_n = NOT (pd OR (far AND rst_b))

Here ``far`` is high while a comparator finds ``vddl`` under about 1.6 V,
and ``rst_b`` is the inverse of ``rst_n``. A rising pd asserts the reset at
once. After pd falls, ``rst_n`` stays low until ``vddl`` has passed the
comparator's trip, whatever decoupling the rail carries and whatever charge
a short sleep left on it, and ``rst_b`` then holds the release against
later dips of the rail until pd rises again. The comparator's sinks have
their gates on ``vddl`` and sit in series with switches on ``rst_b``, so it
draws current only while ``vddl`` is up and the reset is asserted, and
nothing once the rail has collapsed in pd. Its sizes are set by the wiring of the drawn stage (see the
note on the late reset release of the drawn output stage).

The output pull-downs are driven from the inverse of ``rst_n`` and not from
pd, so they stay on until the reset is released. This covers the power-up
of ``vddl``, during which a driver's last stage can run ahead of its first
stage (see the note on the wake-up output pulse).

Wake-up
-------

Each deck starts from the operating point with pd high and wakes three
times: from the operating point with ``vddl`` collapsed (a long sleep),
after a burst that left the counter at its terminal count and a sleep long
enough to collapse ``vddl``, and after a short sleep. A wake counts the
rising ``ck`` edges between pd falling and the edge that makes the first
``clk`` edge, and prints the highest level of ``clk`` before that edge and on
it, so a runt pulse or a short first edge shows.

The block decks ``design/out_wake_CORNER.sp`` drive ``ck`` from a gated
pulse through a kit ``and2_1`` with its first edge 2/3 of a 25 ns period
after pd falls, and the third sleep lasts 3 ns. The whole-macro decks
``design/out_top_CORNER.sp`` run ``ip/flocco.spice`` with the core at
32 uA, and their third sleep lasts 10 ns.

.. list-table:: Wake-up of the whole macro at 32 uA (``design/out_top_CORNER.sp``, schematic)
   :header-rows: 1

   * - Corner
     - Ring period
     - Masked cycles, wakes 1 to 3
     - pd to ``rst_n`` release
     - pd to first ``ck`` edge, wakes 1 to 3
     - ``ready`` to first ``clk`` edge
     - ``clk`` rise, fall (10 to 90%)
   * - typical
     - 33.0 ns
     - 8, 8, 8
     - 1.96 ns
     - 16.8, 12.5, 11.4 ns
     - 32.9 ns
     - 0.51, 0.30 ns
   * - slow_cold
     - 42.5 ns
     - 8, 8, 8
     - 2.48 ns
     - 28.5, 22.8, 21.8 ns
     - 42.4 ns
     - 0.65, 0.31 ns
   * - fast_hot
     - 24.9 ns
     - 8, 8, 8
     - 1.68 ns
     - 9.3, 7.7, 7.2 ns
     - 24.8 ns
     - 0.46, 0.30 ns

.. list-table:: Wake-up of the output stage and logic, ``ck`` from a gated pulse (``design/out_wake_CORNER.sp``, schematic)
   :header-rows: 1

   * - Corner
     - Masked cycles, wakes 1 to 3
     - pd to ``rst_n`` release, wakes 1 to 3
     - ``vddl`` at the release
     - pd rising to ``rst_n`` falling
     - Lowest ``vddl`` while running
   * - typical
     - 8, 8, 8
     - 1.92, 1.91, 0.70 ns
     - 1.79 V or more
     - 0.47 ns
     - 1.696 V
   * - slow_cold
     - 8, 8, 8
     - 2.44, 2.44, 0.96 ns
     - 1.707 V or more
     - 0.52 ns
     - 1.626 V
   * - fast_hot
     - 8, 8, 8
     - 1.65, 1.65, 0.57 ns
     - 1.873 V or more
     - 0.51 ns
     - 1.762 V

In the third block wake ``vddl`` had only fallen to about 0.9 V (typical)
when pd fell again, and the reset was released once the rail had recovered
to 1.79 V. In every wake of both sets of decks ``clk`` stayed under 30 mV
and ``ready`` under 16 mV before their first rising edges. The lowest
``vddl`` while running comes from the ``clk`` edges through the header's
resistance.

Reset margin
------------

The reset margin is the time from the release of ``rst_n`` to the first
rising edge of ``ck``. The tight case is 32 uA at ``fast_hot``, where the
ring is fastest.

.. list-table:: Reset margin at 32 uA, ``fast_hot`` (``design/out_top_fast_hot.sp``, schematic)
   :header-rows: 1

   * - Wake
     - Margin
   * - 1, from the operating point, ``vddl`` collapsed
     - 7.6 ns
   * - 2, after a burst and a 150 ns sleep
     - 6.0 ns
   * - 3, after a 10 ns sleep
     - 5.6 ns

The core delivers its first ``ck`` edge earlier after the shorter sleeps
(the cause was not examined here), while the release stays near 1.7 ns after
pd falls. The wake bench at 16 uA printed a reset margin of 22.0 ns at
``typical``, 41.7 ns at ``slow_cold`` and 9.2 ns at ``fast_hot``, with 8
masked cycles at each corner, and the rewake bench at 32 uA printed 8.6, 16.6
and 5.1 ns as the worst of its three wakes (``signoff run
signoff/flocco.toml``, schematic).

The whole-macro figures depend on the core netlist as it stood for these
runs and will move with it. The block decks do not.

Leakage share
-------------

With pd high at ``fast_hot`` the deck ``design/out_leak_fast_hot.sp``
averages the supply current over 2 us after the operating point, with the
logic's rail current measured apart.

.. list-table:: Current with pd high, ``fast_hot`` (``design/out_leak_fast_hot.sp`` and ``design/ready_leak_fast_hot.sp``, schematic)
   :header-rows: 1

   * - Block
     - Current
     - Budget
   * - ``flocco_out`` from ``vdd`` (header, clamp, reset generator, drivers, pull-downs)
     - 0.46 nA
     - 50 nA (header and clamps)
   * - ``flocco_ready`` on the collapsed ``vddl``
     - 0.03 pA
     - 50 nA (gated logic and driver)
   * - ``flocco_ready`` held in reset on an ungated 1.89 V rail, for comparison
     - 20.6 nA
     -

The whole output stage takes about 0.5 nA, so its split between header,
clamp and reset generator is not worth measuring. The budgets are those of
the design description, section Budgets. The leak bench printed 0.0156 uA for the
whole macro (``signoff run signoff/flocco.toml``, ``fast_hot``, schematic).

Drawn layout
------------

``layout/flocco_out.tcl`` draws the stage in batch Magic (``make layout``)
from the kit's device generators at written coordinates, with no router. The
decoupling lies in a row of three 60 um devices at the bottom, with the
``vss`` rail under it and a wide ``vddl`` strap over it. Above it are the
pfet row, which holds the header and the hvt devices of the reset generator
in one well on ``vdd`` and the clock buffer and drivers in their own well on
``vddl``, and then the nfet row. Source, drain and gate strips rise on
metal1 to metal2 buses in channels between the rows, and each net that spans
channels has a metal3 spine at the left edge. The ports are labelled on
metal3 at the top edge. The cell is 6610.2 um2 (``doc/layout_out.png``,
``make doc/layout_out.png``). The note on the antennas, the ``vddl``
decoupling and the pd shield of the drawn output stage gives the reasons for
this order. The figures below were made with the first drawn stage, which
had the nfet row at the bottom.

The wiring adds about 25 to 40 fF to each inner net of the reset generator
(``bias``, ``near``, ``far``, ``rst_n``, ``rst_b``), which set the sizes of
its comparator.

``signoff run signoff/flocco_out.toml -j 3`` ends SIGNOFF PASS: DRC clean in
KLayout and Magic, LVS matched, and the bench ``out`` masks 8 cycles at
16 uA at every corner through the extracted stage. The fault
``tests/faults/out_clk_pulldown_on_rst_n.patch`` is caught by LVS.

The macro's rows that the stage bears on were run with the extracted
``flocco_out`` and ``flocco_core`` and the schematic of ``flocco_ready``.

.. list-table:: Rows of the output stage (``signoff sim signoff/flocco.toml BENCH --corner CORNER``, extracted stage and core)
   :header-rows: 1

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - ``rewake_short``, ``rewake_long``, ``rewake_mid`` (masked cycles)
     - 8, 8, 8
     - 8, 8, 8
     - 8, 8, 8
     - 8
   * - ``reset_release``
     - 6.34 ns
     - 13.08 ns
     - 2.32 ns
     - 0 ns or more
   * - ``reset_rail``
     - 1.787 V
     - 1.700 V
     - 1.872 V
     - 1.5 V or more
   * - ``droop_32u``
     - 31.4 mV
     - 27.1 mV
     - 36.0 mV
     - 50 mV or less
   * - ``clean_sleep``
     - 0
     - 0
     - 0
     - 0
   * - ``droop_1u``
     - 31.3 mV
     - 27.0 mV
     - 37.7 mV
     - 50 mV or less
   * - ``function_1u`` (masked cycles)
     - 8
     - 8
     - 8
     - 8
   * - ``clock_rise_1u``
     - 0.51 ns
     - 0.51 ns
     - 0.55 ns
     - 1.5 ns or less
   * - ``clock_fall_1u``
     - 0.30 ns
     - 0.34 ns
     - 0.27 ns
     - 1.5 ns or less
   * - ``function`` (wake bench, masked cycles)
     - 8
     - 8
     - 8
     - 8
   * - ``power``
     - 181.5 uW
     -
     -
     - 400 uW or less
   * - ``leakage``
     -
     -
     - 0.0217 uA
     - 0.5 uA or less

The rewake and wake_1u rows come from the benches ``rewake`` and
``wake_1u``, the ``function`` and ``power`` rows from ``wake`` and the
``leakage`` row from ``leak``. The wake bench also kept its masked cycles at
8 with 2 pF on the control-current source, where the reset margin is
5.18 ns at ``typical``, 18.37 ns at ``slow_cold`` and 1.09 ns at
``fast_hot``.

These figures were run on the output-stage branch, before the wake-up
charge path joined the core. With it, the window holds the ring after pd
falls, so the reset is released well before the first ring edge: in the
sign-off run of the whole macro (``make signoff``, extracted stage and
core), ``reset_release`` is 38.7, 45.4 and 32.4 ns, power 187.9 uW and
leakage 0.096 uA (see the note on the core's share of the power-down
current), while the other rows of the table differ from it by at most
0.1 mV, 0.01 ns and 0.001 V. The datasheet gives the rows of that run.
