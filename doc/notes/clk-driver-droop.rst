Gated rail dip from the clk driver
==================================

The first ``clk`` driver had a last stage of 6 um PMOS and 3 um NMOS. It gave
rising edges of 0.31 ns on 100 fF at ``typical`` and 0.39 ns at
``slow_cold``, about four times faster than the 1.5 ns allowed, and each edge pulled ``vddl`` down through the
header's resistance to 1.625 V, a dip of 175 mV (``design/out_wake_typical.sp``,
``typical``, schematic). The logic kept working, but the dip ate into the
margin of the reset generator's sense inverter and of every cell on the
rail.

The last stage was halved to 3 um and 1.5 um, and the first stage scaled
with it. The lowest ``vddl`` while running is now 1.696 V at ``typical`` and
1.626 V at ``slow_cold``, and the rising edge is 0.50 ns at ``typical`` and
0.65 ns at ``slow_cold``, well inside 1.5 ns (``design/out_wake_CORNER.sp``,
schematic).
