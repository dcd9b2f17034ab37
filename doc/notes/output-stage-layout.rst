Antennas, vddl decoupling and a pd shield in the drawn output stage
===================================================================

The first drawn output stage had three faults in its wiring. Two metal2 buses
broke Magic's antenna rule, the ``vddl`` decoupling reached the header and
the drivers through about 35 ohm of narrow wiring, and the ``ck`` spine ran
next to the ``pd`` spine over most of the cell's height. The cell was
restacked to fix all three. From the bottom it now holds the decoupling row,
the ``vddl`` strap and the other pfet buses, the pfet row, the pfet gate
buses, the nfet buses, the nfet row and the nfet gate buses, with the ports
on metal3 spines at the top edge as before (``layout/flocco_out.tcl``).

Antennas
--------

``ck`` and ``rdy`` each ran on a metal2 bus from its spine at the left edge
to a single 0.42/0.15 gate in the nfet row (the first inverter of the logic
clock buffer and of the ``ready`` buffer). In the output stage alone nothing
but gates hangs on these nets, so ``make build/antenna/flocco_out.txt``
failed on them, and ``rdy`` also failed in the whole macro. Each bus now
climbs to metal3 0.8 um before its gate and comes back down onto a 1 um
metal2 stub that carries the gate's via, so at the metal2 step the gate only
sees the stub.

The jump moves the charge to metal3, where the spine counts. In the first
restack the decoupling sat between the nfet and pfet rows and the spines of
``ck``, ``gck`` and ``rdy`` grew by the height of the row, which broke the
metal3 rule instead (572, 451 and 541). With the pfet row at the bottom and
the nfet row under the ports, the spines are shorter than before.

The table gives Magic's partial sidewall ratio (perimeter times thickness
over the gate area that the layer connects, limit 400). The failing figures
are Magic's own, and the others were worked out from the drawn shapes with
the thicknesses of the kit's Magic technology file (0.36 um for metal2,
0.845 um for metal3), which reproduces Magic's 440 for ``ck``.

.. list-table:: Antenna ratios of the output stage alone
   :header-rows: 1

   * - Net and layer
     - Gate area
     - Before
     - After
   * - ``ck``, metal2 to the nfet gate
     - 0.063 um2
     - 440
     - 16
   * - ``rdy``, metal2 to the nfet gate
     - 0.063 um2
     - 512
     - 16
   * - ``ck``, metal3 (spine)
     - 0.189 um2
     - 377
     - 347
   * - ``rdy``, metal3 (spine)
     - 0.189 um2
     - 345
     - 315
   * - ``gck``, metal3 (spine)
     - 0.225 um2
     - 303
     - 261

``make build/antenna/flocco_out.txt`` and, after ``make macro``, ``make
build/antenna/flocco.txt`` are clean.

Decoupling and the vddl strap
-----------------------------

The decoupling (180/4, drawn as three 60 um devices of four fingers each)
used to lie at the foot of the cell with its gates on a 0.4 um metal2 bus in
the nfet channel. Its charge reached the header and the drivers along that
bus, through single via2 cuts, up the ``vddl`` spine and along a second
0.4 um bus under the pfet row. Summed from the kit's sheet and via
resistances, that is roughly 35 ohm from the decoupling to the ``clk`` driver,
on top of the device's own 13 ohm, and the whole wake inrush passed one via2
cut at each end of the spine.

The decoupling still lies at the foot of the cell, but the pfet row now sits
right above it, so the header (at the left of the row) and the driver well
(in the middle) are both over the decoupling. The lowest bus of the pfet
channel is a 1.6 um ``vddl`` strap along the top edge of the decoupling row.
Each of the twelve gate fingers rises into it on a 0.64 um metal1 pad with
2 by 4 via1 cuts, and every pfet strip on ``vddl`` (header drains, sense
sources, driver sources and well taps) lands on it with a column of four
via1 cuts. The ``vdd`` bus next to it is 1.6 um wide in the same way, and
the ``vddl`` and ``vdd`` spines are 0.8 um wide and joined to their buses by
2 by 4 via2 cuts. Where a pfet riser lands within 1 um of a pad, the pad is
widened to take the riser in, to keep metal1 spacing.

.. list-table:: vddl path from the decoupling to the drivers, hand estimate (0.125 ohm/sq for metal1 and metal2, 0.047 ohm/sq for metal3, 4.5 ohm a via1 cut, 3.41 ohm a via2 cut)
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Gates to the vddl wiring
     - 6 risers, single via1 cuts
     - 12 pads, 96 via1 cuts, 0.07 ohm
   * - Along the wiring to the driver well
     - 0.4 um bus, single via2 cuts, spine, second bus, about 35 ohm
     - 1.6 um strap, 0.08 ohm/um, every driver source within 2.1 um of a pad
   * - Onto each driver's source strip
     - 1 via1 cut, 4.5 ohm
     - 4 via1 cuts, 1.1 ohm

The metal1 strip from each driver source down to the strap is part of the
row, about 18 um of 0.23 um metal1 (10 ohm) for the ``clk`` driver, against
about 16 um before. The logic block in the macro draws its ``vddl`` through
the spine, now 67.5 um
of 0.8 um metal3 from the strap to the top edge (4.0 ohm, 8 via2 cuts),
against 35 um of 0.4 um metal3 (4.1 ohm, 1 cut) before. The header's ``vdd``
arrives the same way through the widened ``vdd`` spine and bus (3.8 ohm and
about 1.5 ohm).

Each tie was sized for its average current at 125 C. The kit rates via1 at
0.29 mA a cut, via2 at 0.48 mA a cut and metal1 and metal2 at 2.8 mA/um for
the average current at 90 C (technology LEF of the kit's sky130_fd_sc_hd
library). Black's law with 0.8 eV and exponent 2 lowers these by a factor
of 0.325 at 125 C, to 0.094 mA, 0.156 mA and 0.91 mA/um. We measured the
currents with the rewake bench at ``fast_hot`` and 32 uA on the redrawn
stage, with zero-volt sources added in the stage's ``vdd`` and ``vddl``
connections (a copy of the deck of ``signoff sim signoff/flocco.toml rewake
--corner fast_hot``). The stage draws 37.0 uA from ``vdd`` on average while
the ring runs and 32.6 uA over the four wakes and sleeps, and it passes
15.9 uA and 11.6 uA on to the logic block. The wake inrush peaks at 2.87 mA
through the header, but it lasts a few nanoseconds. Every tie below has at
least ten times its average current in hand, and the single cuts of the old
layout would have held the average too. The arrays are there to take the
resistance out of the edge and inrush paths.

.. list-table:: Ties on the supply wiring, with their rating at 125 C
   :header-rows: 1

   * - Tie
     - Current through it
     - Cuts
     - Rating
   * - Header drains to the strap
     - all of ``vddl``, at most 37 uA
     - 3 strips of 4 via1
     - 1.13 mA
   * - Header sources to the vdd bus
     - all of ``vddl``, at most 37 uA
     - 4 strips of 4 via1
     - 1.51 mA
   * - vdd bus to the vdd spine
     - the whole stage, 37 uA
     - 8 via2
     - 1.25 mA
   * - Strap to the vddl spine
     - the logic block, 15.9 uA
     - 8 via2
     - 1.25 mA
   * - Decoupling gates to the strap
     - edge current only, no average
     - 12 pads of 8 via1
     - 9.0 mA
   * - Each driver source to the strap
     - its own stage, the ``clk`` driver most (about 7 uA for 100 fF at 35.8 MHz)
     - 4 via1
     - 0.38 mA
   * - Decoupling's vss rail to the vss spine
     - edge current only, no average
     - 4 via1 and 4 via2
     - 0.38 mA
   * - nfet vss bus to the vss spine
     - the nfet row, at most 37 uA
     - 4 via2
     - 0.62 mA
   * - Each nfet source and tap to the vss bus
     - its own stage
     - 4 via1
     - 0.38 mA

Droop
-----

The benches extract the output stage with capacitance only, which is the
default for a drawn cell in ``signoff/flocco.toml``. ``vddl`` is then one
node, so the rows cannot see the wiring resistance, and with that extraction
the droop rows moved by less than 0.1 mV. To see the wiring, the droop
benches were also run at typical with the output stage extracted with
resistance, by adding ``parasitics = "rc"`` to its cell in a copy of
``signoff/flocco.toml``. There the droop is read at the ``vddl`` port at the
top of the spine, and it fell by 4.7 mV at 32 uA and 4.6 mV at
1 uA.

.. list-table:: vddl droop at the clk edges, first drawn stage against the redrawn one (``signoff sim signoff/flocco.toml BENCH --corner CORNER --out build/signoff/before-BENCH-CORNER`` on the first layout and ``after-BENCH-CORNER`` on this one, ``-rc-`` in the folder name for the runs with resistance)
   :header-rows: 1

   * - Row (bench)
     - Extraction
     - Corner
     - Before
     - After
   * - ``droop_32u`` (rewake)
     - C
     - typical
     - 36.15 mV
     - 36.11 mV
   * - ``droop_1u`` (wake_1u)
     - C
     - typical
     - 36.13 mV
     - 36.07 mV
   * - ``droop_32u`` (rewake)
     - C
     - fast_hot
     - 42.06 mV
     - 42.06 mV
   * - ``droop_1u`` (wake_1u)
     - C
     - fast_hot
     - 43.26 mV
     - 43.28 mV
   * - ``droop_32u`` (rewake)
     - C
     - slow_cold
     - 30.22 mV
     - 30.24 mV
   * - ``droop_1u`` (wake_1u)
     - C
     - slow_cold
     - 30.14 mV
     - 30.16 mV
   * - ``droop_32u`` (rewake)
     - RC
     - typical
     - 40.40 mV
     - 35.70 mV
   * - ``droop_1u`` (wake_1u)
     - RC
     - typical
     - 40.25 mV
     - 35.67 mV

The limit is 50 mV. Every other row of these benches, and of ``wake`` at
typical and ``leak`` at ``fast_hot``, is met on the redrawn stage, with 8
masked cycles in every wake and no partial ``clk`` pulse. At typical,
``reset_release`` is 38.71 ns (38.76 before), ``reset_rail`` 1.786 V,
``clock_rise_1u`` 0.505 ns, ``clock_fall_1u`` 0.305 ns and ``power``
195.74 uW, and ``leakage`` is 0.0959 uA at ``fast_hot``. With resistance,
``reset_rail`` at typical rose from 1.775 to 1.780 V.

Shield between pd and ck
------------------------

The spines used to run, from the left, ``vss vdd vddl pd ck``, so the ``ck``
spine ran 0.4 um from the ``pd`` spine over about 40 um and each ``ck`` edge
put charge on the ``pd`` pin. The order is now ``vddl vdd pd vss ck``, so
the ``vss`` spine lies between them over the whole height. Every port right
of ``vss`` kept its place. In the macro the ``vss`` feed from the port up to
the ring also runs between the ``pd`` and ``ck`` risers.

.. list-table:: Coupling capacitance of ``ck`` to ``pd`` in the extracted output stage (``signoff extract signoff/flocco_out.toml flocco_out``, and the same in the netlist of ``signoff run signoff/flocco_out.toml``)
   :header-rows: 1

   * - Layout
     - ``ck`` to ``pd``
   * - Before
     - 3.97 fF
   * - After
     - 0.088 fF

Size
----

The output stage grew from 6263.6 to 6610.2 um2 (76.8 by 86.07 um), from
the wide buses and the wider supply spines. In ``layout/flocco.tcl`` its
bounding box is ``{0.2 0.5 77.0 86.57}`` and the ports sit at ``vddl`` 0.6,
``vdd`` 1.7, ``pd`` 2.6, ``vss`` 3.4 and ``ck`` 4.2 um, with the rest
unchanged. With the core redrawn beside it, the macro grew from 178.4 by 125.92 um to 179.4 by 129.79 um
(23284.3 um2).

``signoff run signoff/flocco_out.toml -j 1`` ends SIGNOFF PASS on the
restacked stage: DRC in KLayout and Magic, LVS, extraction, the bench
``out`` with 8 masked cycles at every corner, and the fault of the ``clk``
pull-down on ``rst_n``, whose patch was moved to the new line numbers.
On the macro built with it, ``signoff run signoff/flocco_macro.toml --only
drc,lvs,lef`` passes and ``--only faults`` still catches the exchanged pins.
The macro's own bench was not rerun.
