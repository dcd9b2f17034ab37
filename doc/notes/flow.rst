OpenROAD flow of the ready logic
================================

``flocco_ready`` is a routed block of the stock OpenROAD flow for sky130hd,
and it is drawn into the macro as a leaf cell like the core and the output
stage. ``make`` runs the flow once into ``build/flow`` with
``flow/run.sh``, as part of ``all``, and again whenever the RTL or a file
under ``flow/`` changes. ``make flow`` reruns it unconditionally. The
script runs the flow up to ``finish`` with ``flow/config.mk`` and
``flow/flocco_ready.sdc``, times the final database with the flow's
extracted parasitics (OpenRCX) in one openroad session per corner, with
the 5% derate in force, and writes the final netlist with every instance
and its supply pins (``flow/netlist.tcl``). ``make`` then copies the final
GDS to ``build/layout/flocco_ready.gds``, and ``scripts/ready_spice.py``
turns the final netlist, read into JSON by Yosys, into
``build/flocco_ready.spice``. So the transistor benches simulate the routed
block with its clock tree, hold buffer, taps, decaps and fill, and with the
layout key in ``signoff/flocco.toml`` they simulate its extraction.

The ``flow`` bench runs ``python3 -m flocco.flow --run build/flow``, which
reads the detailed router's DRC report, the route metrics and both timing
reports of that run and prints the three figures. It fails when a report is
missing, garbled or has no timed path. The path is relative to the
project's root, so a planted fault reads the copy's own run.

Floorplan, grid and pins
------------------------

The die is 17.48 by 19.72 um (344.7 um2). Its core holds six rows of 36
sites (16.56 by 16.32 um) from (0.46, 2.72), and the flow reports 96% of it
filled. At 34 sites the legaliser failed after the clock tree. The core's
lower edge snaps to the row grid, so the bottom edge keeps one empty row
under the core for the signal pins. Signals are routed on met1 to met3.

The power grid is our own (``flow/pdn.tcl``), because the platform's grid
puts straps on met4 and met5 and its pins on met5, which the macro cannot
reach under its layer plan (its own signals on met2 and met3 outside the
MIM array, supply feeds on met4). The cells' rails on met1 are joined by
one met4 strap of each net, 1.6 um wide, running over the whole height of
the die, and each strap is that net's pin. The nets are named ``vddl`` and
``vss``. A ``VDD`` label would merge with the macro's ``vdd`` in an
extracted netlist, because ngspice reads names without case.

The four signal pins are fixed on the bottom edge on met2 tracks
(``flow/pins.tcl``, read by the flow as its IO constraints), so the top
level can wire to written coordinates. Every pin is met2 or met4 drawing
(datatype 20) with its label on the pin purpose (datatype 16) at the given
point. Coordinates are in um from the die's lower left corner, as read from
``build/layout/flocco_ready.gds``:

========= ===== ============================== ==============
Pin       Layer Rectangle                      Label at
========= ===== ============================== ==============
``ck``    met2  (5.15, 0) to (5.43, 1.00)      (5.29, 0.50)
``rst_n`` met2  (7.45, 0) to (7.73, 1.00)      (7.59, 0.50)
``gck``   met2  (9.75, 0) to (10.03, 1.00)     (9.89, 0.50)
``rdy``   met2  (12.05, 0) to (12.33, 1.00)    (12.19, 0.50)
``vss``   met4  (1.66, 0) to (3.26, 19.72)     (2.46, 9.86)
``vddl``  met4  (14.22, 0) to (15.82, 19.72)   (15.02, 9.86)
========= ===== ============================== ==============

Pin labels in the GDS
---------------------

KLayout's stream-out in the stock flow draws a DEF pin on the pin purpose
(datatype 16) and its label on the label purpose (datatype 5). Magic reads
a label on datatype 5 as plain text, not as a port, so the extraction of the
routed block found no signal ports, and neither purpose is metal. With the
labels moved to the pin purpose, ``ck`` still failed to match, because its route leaves the pin sideways and
no drawn met2 lay under its label. The same gap would have left the macro's
wire to ``ck`` on no metal at the edge. ``flow/run.sh`` now hands the flow
a copy of the platform's technology file in which the pins are drawn as
metal and the labels sit on the pin purpose, and ``signoff extract
signoff/flocco.toml flocco_ready`` matches the layout, ports included.
signoff's DRC (``signoff run --only drc`` on a configuration of kind
analog with this cell alone, kept outside the project) passes on it.

Cells
-----

The flow's own synthesis keeps the structure of the RTL: four ``dfrtp_1``,
one ``dlrtn_1`` with ``ck`` on its gate, and the clock gate as an
``and2_1``. The flow adds a clock tree of six ``clkbuf_2`` (two ahead of
the AND gate, four to the registers) with a ``clkbuf_1`` as a balancing
load, a ``buf_1`` at ``rst_n``, ``gck`` and ``rdy``, and one
``dlygate4sd3_1`` on ``rst_n`` for removal. Four tap cells, a
``decap_4``, two ``decap_3`` and seven fill cells fill the rows, 37
instances in all. Gaps take decap cells first, so they add a little to the decoupling
of ``vddl``.

The tree has six buffers whatever the clustering settings, and it switches
on ``vddl`` at every ``ck`` edge. With the flow's default ``clkbuf_4``, on
a core of 38 sites, the droop of ``vddl`` at the ``clk`` edges at
``fast_hot`` was 45.60 mV at 1 uA and 44.18 mV at 32 uA, against 37.80 and
36.08 mV on the Yosys netlist, which had no tree. ``CTS_BUF_LIST`` now
offers ``clkbuf_1`` and ``clkbuf_2`` only, which brought the droop down by
about 2.5 mV and let the core shrink to 36 sites.

Timing
------

The clock ``ck`` is constrained to a 16 ns period with a 5.6 ns high phase.
The shortest period and high phase that any wake-up run shows are 24.1 and
8.7 ns (``wake`` bench at ``fast_hot``, 32 uA, 2 pF, on the core's
schematic, which runs faster than the drawn core), so about a third is in
hand. An earlier constraint of 20 ns with an even duty cycle did not cover
the first periods after a wake, which then ran up to three times faster than
the settled ring because the source's charge went through the input
device. A trial at 6 ns with a 2.4 ns high phase failed setup by 0.09 ns,
on the path that starts when the latch opens at the falling edge of ``ck``,
so it is the low phase that bounds the logic.

Results of ``signoff sim signoff/flocco.toml flow``, routed layout with
OpenRCX parasitics, worst of the slow and fast corners:

================================== ========= ========
Figure                             Value     Limit
================================== ========= ========
Worst setup slack                  4.40 ns   >= 0
Worst hold slack                   0.25 ns   >= 0
Violations after detailed routing  0         0
================================== ========= ========

The block on the platform's grid, 50 by 50 um with routing up to met5, gave
4.61 and 0.24 ns. Setup is set at the slow corner by the path from the
``rdy`` flop to the gate latch, which opens at the falling edge of ``ck``,
and hold at the fast corner by the path from ``ck`` through the tree and
the AND gate to ``gck`` against its zero output budget. OpenSTA infers no clock-gating check on the AND
gate, because ``gck`` drives only a port, so the latch's path to ``gck`` is
timed as an output path instead.

Figures on the routed block
---------------------------

Once the benches simulated the extracted routed block, the rows below were
rerun with ``signoff sim`` at one corner each. The earlier figures are those
of the sign-off run on the Yosys netlist in the README. The clock tree,
port buffers and decaps on ``vddl`` raise the droop at the ``clk`` edges
by 5.5 to 6 mV and the power at 16 uA by 7.8 uW. The other rows move by
little and stay far from their limits. signoff still labels the transistor rows "on the
schematic", because the benches' own kit cells around the macro (the pd
buffer, and the sleep flop of the rewake bench) have no layout.

==================================================== ======== =========== ========= ===========
Row                                                  Corner   Yosys       Routed    Limit
==================================================== ======== =========== ========= ===========
``power`` (uW)                                       typical  187.9       195.70    at most 400
``settle`` (%)                                       typical  0.014       0.0178    at most 2
``settle_csource`` (%)                               typical  0.024       0.0141    at most 2
``first_clk`` (%)                                    typical  0.012       0.0177    at most 2
``function``, ``function_tt`` (cycles)               typical  8           8         exactly 8
``hold_edges`` (edges)                               typical  0           0         at most 0
``rewake_short``, ``rewake_mid``, ``rewake_long``    fast_hot 8           8         exactly 8
``reset_release`` (ns)                               fast_hot 32.37       32.43     at least 0
``reset_rail`` (V)                                   fast_hot 1.87        1.869     at least 1.5
``droop_32u`` (mV)                                   fast_hot 36.08       42.08     at most 50
``clean_sleep`` (pulses)                             fast_hot 0           0         at most 0
``droop_1u`` (mV)                                    fast_hot 37.80       43.27     at most 50
``function_1u`` (cycles)                             fast_hot 8           8         exactly 8
``clock_rise_1u`` (ns)                               fast_hot 0.546       0.534     at most 1.5
``clock_fall_1u`` (ns)                               fast_hot 0.271       0.273     at most 1.5
``hold_edges_1u`` (edges)                            fast_hot 0           0         at most 0
``logic`` (failures)                                 RTL      0           0         at most 0
==================================================== ======== =========== ========= ===========

The ``wake`` bench ran at typical, ``rewake`` and ``wake_1u`` at
``fast_hot``, where the droop is largest, each with both sources where the
row asks for them. The other corners and benches have not been rerun on
the routed block.

Delay buffers at the ports
--------------------------

With the stock cell list, port buffering placed ``clkdlybuf4s15_1`` at every
port, including ``gck``, which adds about 0.6 ns and a slow edge to the
gated clock. ``flow/config.mk`` keeps ``clkdlybuf4s*`` out of the flow, and
the ports get ``buf_1``. The worst setup slack moved from 3.30 to 3.49 ns.

Settings from the tool traps
----------------------------

Of the settings that the sign-off tool's notes on stock flows list for
every kit and for sky130hd, two were needed here. ``CORNERS = slow fast``
with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES`` makes the flow repair both
corners, and the SDC is passed to the post-CTS hook under a name of its own
(``FLOCCO_SDC``), because the flow unsets ``SDC_FILE`` by then.
``HOLD_SLACK_MARGIN``, ``SKIP_CTS_REPAIR_TIMING`` and the hook that reads
the SDC again and repairs timing on the built tree made no difference on
the first layout: a run without all three gave the same final slacks (3.298
and 0.2516 ns on the layout of that time). They are kept, because the only
hold repair (on ``rst_n``) starts from -0.28 ns after the tree on the
small die. The port budgets count from the ``ck`` port, so the SDC read
again only turns the clock propagated. The items on SRAMs, antennas of
macros, tie cells, generated clocks, scan and VHDL do not apply.
