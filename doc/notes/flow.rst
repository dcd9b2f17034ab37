OpenROAD flow of the ready logic
================================

``flocco_ready`` is also taken through the stock OpenROAD flow for
sky130hd, so that its routing and timing are judged on a layout. The
transistor benches still simulate the Yosys netlist from ``make netlists``,
and the routed block is not simulated. ``make flow`` runs ``flow/run.sh``
into ``build/flow``, and the ``flow`` bench runs the same script in its own
run folder. The script runs the flow up to ``finish`` with
``flow/config.mk`` and ``flow/flocco_ready.sdc``, then times the final
database with the flow's extracted parasitics (OpenRCX) in one openroad
session per corner, with the 5% derate in force. ``flocco/flow.py`` reads
the reports and prints the three figures.

The flow's own synthesis keeps the structure of the RTL: four ``dfrtp_1``,
one ``dlrtn_1`` with ``ck`` on its gate, and the clock gate as an
``and2_1``. The flow adds a clock tree (two ``clkbuf_8`` ahead of the AND
gate, four behind it to the registers), a ``buf_1`` at each port and one
delay cell on ``rst_n`` for removal.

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

Results of ``signoff sim signoff/flocco.toml flow --corner typical``, routed
layout with OpenRCX parasitics, worst of the slow and fast corners:

================================== ========= ========
Figure                             Value     Limit
================================== ========= ========
Worst setup slack                  4.61 ns   >= 0
Worst hold slack                   0.24 ns   >= 0
Violations after detailed routing  0         0
================================== ========= ========

Setup is set by the path from the gate latch through the AND gate to
``gck`` against its output budget, and hold by the counter's bit 0 at the
fast corner. OpenSTA infers no clock-gating check on the AND gate, because
``gck`` drives only a port, so the latch's path to ``gck`` is timed as an
output path instead.

Power grid on a small core
--------------------------

The first run stopped in the floorplan with PDN-0185 (insufficient width to
add straps on met5). The platform's grid puts a power and a ground strap
on met4 and met5 at an offset of 13.6 um, which needs 28.8 um of core, and
a 30 by 30 um core (25% utilisation) was too small. The core is now
40 by 40 um on a 50 by 50 um die.

Delay buffers at the ports
--------------------------

With the stock cell list, port buffering placed ``clkdlybuf4s15_1`` at every
port, including ``gck``, which adds about 0.6 ns and a slow edge to the
gated clock. ``flow/config.mk`` now keeps ``clkdlybuf4s*`` out of the flow,
as the project's own synthesis does, and the ports get ``buf_1``. The
worst setup slack moved from 3.30 to 3.49 ns.

Settings from the tool traps
----------------------------

Of the settings that the sign-off tool's notes on stock flows list for
every kit and for sky130hd, two were needed here. ``CORNERS = slow fast``
with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES`` makes the flow repair both
corners, and the SDC is passed to the post-CTS hook under a name of its own
(``FLOCCO_SDC``), because the flow unsets ``SDC_FILE`` by then.
``HOLD_SLACK_MARGIN``, ``SKIP_CTS_REPAIR_TIMING`` and the hook that reads
the SDC again and repairs timing on the built tree made no difference on
this block: a run without all three gave the same final slacks (3.298 and
0.2516 ns on the layout of that time). They are kept, because the only
hold repair (on ``rst_n``) started from -0.06 ns after the tree, within
reach of the margin. The port budgets count from the ``ck`` port, so the
SDC read again only turns the clock propagated. The items on SRAMs,
antennas of macros, tie cells, generated clocks, scan and VHDL do not
apply.
