One file of drawing helpers
===========================

The core's and the output stage's layout scripts each kept their own copy of
the same small procedures (a device from the kit's generator, placing it,
rectangles, lines, single vias, taps and pins), and the top level's script
had a third. The copies had drifted apart in small ways: only the core's
rectangle sorted its corners, only the output stage's device recorded its
extent, and the two taps drew different layers. ``layout/draw.tcl`` now holds
one set, and every layout script sources it. Where the two taps differed,
both are kept under their own names (``tap`` with its diffusion and local
interconnect, ``contact_tap`` with the contact alone), so that no cell
changed.

We moved the helpers first, alone, and compared every GDS that make writes
before and after the move with KLayout's LayoutDiff
(``scripts/gds_diff.py``, which compares layers, cells, shapes and texts):
``flocco_core``, ``flocco_out``, ``flocco_ready`` and the whole macro
``flocco`` came out the same, and so did the macro's LEF. Only then did the
via arrays and the other layout repairs go in.

The file has since gained ``via_array`` and ``via_pad``, which size a via area
so that Magic cuts exactly the number of squares asked for (its cut grid
centres the squares in the area, so the count does not depend on where the
area lies), and ``pack_tracks``, which shares metal2 tracks among nets whose
spans do not overlap.
