Top level of the drawn macro
============================

Floorplan
---------

``layout/flocco.tcl`` places the three blocks in a row with their bottoms
level: the core at the left, the output stage beside it and the routed ready
logic at the right. Both leaf cells have their ports on metal3 spines at
their top-left corner, so the wiring runs in one channel of metal2 tracks
above the core. The logic block is flipped upside down, so that its pins
face the channel. Every net rises on metal3 from its port to its own track,
where a via2 joins it, so no two wires on one layer ever cross. The macro
pins sit on metal3 at the top edge, above the channel.

======================= ============================================================
Net                     Route
======================= ============================================================
``ck``, ``pd``          core to output stage on their tracks, and ``pd`` on up to its pin
``ckbuf``, ``rst_n``,   output stage to the logic block on their tracks
``gck``, ``rdy``
``vddl``                output stage to the block's supply strap, which climbs on
                        metal4 to its track
``vss``                 the block's strap drops on metal4 to the vss ring, and the
                        leaf ports rise on metal3 under the ring and meet it with via3
``vdd``                 the leaf ports rise on metal3 under both rings to the outer ring
``ictl``, ``clk``,      straight up on metal3 from the port to the pin
``ready``
======================= ============================================================

Layer plan
----------

The rings are on metal4, 2 um wide, vdd outside and vss inside. With vss
inside, the block's vss strap reaches its ring on metal4 without crossing the
vdd ring, and every other supply feed is a metal3 wire under the rings. The
signals use metal2 for the tracks and metal3 for the risers, all outside the
core's bounding box, so nothing crosses the MIM array. The block keeps its
own grid, and the top level only extends its metal4 straps to their ring or
track.

What was hard
-------------

The first extraction left the four signal nets of the logic block open. The
flow draws its pins on the pin layer alone (69/16 and 70/16), and the routed
wire behind a pin starts 0.34 um inside the die, while our stubs went only
0.3 um in. The stubs now reach 1 um into the block, and LVS matched.

Magic reads the ``FIXED_BBOX`` property in units of 10 nm, not in the
internal units that ``box values`` returns (5 nm after the GDS read), so the
first boundary and LEF size came out twice the drawn size. The script now
writes the property from the size in um.

The stock flow's block names its supplies ``VDD`` and ``VSS``, and ngspice
reads names without case, so a ``VDD`` net on ``vddl`` would merge with
``vdd``. The extraction of signoff replaces the layout's labels and names the
nets after the schematic, and the extracted macro has ``vddl`` and no ``VDD``.
The make step that writes the block's final netlist renames its supplies to
``vddl`` and ``vss`` for the same reason.
