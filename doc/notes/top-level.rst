Top level of the drawn macro
============================

Floorplan
---------

``layout/flocco.tcl`` places the core and the output stage side by side
with their bottoms level, and the routed ready logic (17.48 by 19.72 um)
over the output stage, to the right of its port spines. Both leaf cells have
their ports on metal3 spines at their top-left corner, so the wiring runs in
one channel of metal2 tracks above the cells. The logic block is flipped
upside down, so that the signal pins on its bottom edge face the channel.
Every net rises on metal3 from its port to its own track, where a via2 joins
it, so no two wires on one layer ever cross. The macro pins sit on metal3 at
the top edge, above the channel. The pd shaper (60.9 by 40.0 um) sits over
the output stage to the right of the logic block, with its ports on metal3
spines at its top-left corner like the other drawn cells. The macro measures
193.88 by 151.75 um (29421.3 um2).

======================================== ==================================================================
Net                                      Route
======================================== ==================================================================
``ck``                                   core to output stage and pd shaper on its track
``pds``                                  pd shaper to the pd ports of the core and the output stage
``track``                                pd shaper to the core's ``track`` port, on the track above ``pds``
``pd``                                   pin down to the top track, above the core's pd port, and along
                                         it to the pd shaper
``ckbuf``, ``rst_n``, ``gck``, ``rdy``   output stage to the logic block on their tracks
``vddl``                                 output stage to the block's supply strap, which climbs on
                                         metal4 to its track
``vss``                                  the block's strap climbs on metal4 to the vss ring, and the
                                         leaf ports rise on metal3 and meet the ring with via3
``vdd``                                  the leaf ports rise on metal3 under both rings to the outer ring
``ready``                                straight up on metal3 from the port to the pin, and on its track
                                         to the pd shaper
``ictl``, ``clk``                        straight up on metal3 from the port to the pin
======================================== ==================================================================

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

The first extraction, with the stock flow's block of 50 by 50 um, left the
block's signal nets open. That flow drew its pins on the pin purpose alone
(69/16 and 70/16), and the routed wire behind a pin started 0.34 um inside
the die, while our stubs went only 0.3 um in. The stubs were made to reach
1 um into the block, and LVS matched. The flow now draws every pin as metal
(doc/notes/flow.rst), and each stub covers the whole 1 um pin.

With the stock block, the macro measured 233.5 by 121.51 um (28373 um2),
because the block sat to the right of the output stage. The block of our own
grid is small enough to sit over the output stage, which adds 4.4 um of
height and saves 55 um of width.

Magic reads the ``FIXED_BBOX`` property in units of 10 nm, not in the
internal units that ``box values`` returns (5 nm), so the
first boundary and LEF size came out twice the drawn size. The script now
writes the property from the size in um.

The stock flow's block named its supplies ``VDD`` and ``VSS``, and ngspice
reads names without case, so a ``VDD`` net on ``vddl`` would merge with
``vdd``. The block's own grid now names them ``vddl`` and ``vss``.

The block's port ``ck`` lies on the macro's net ``ckbuf``, while the core's
and the output stage's ports ``ck`` lie on the ring's ``ck``. The labels
did not merge the two nets, and ``signoff extract
signoff/flocco_macro.toml flocco`` matches every device and the six ports.
