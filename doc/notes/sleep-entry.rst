Sleep entry in the high phase of clk
====================================

The first rewake bench raised pd at fixed times, with no regard to the
phase of ``clk``. When pd rises, the clock gate's latch is cleared at once
and the core clamp ends the ring's high phase, so a pd edge in the high
phase of ``clk`` cuts the pulse short. A converter that raises pd from a
flop on the rising edge of ``clk`` would see such a pulse at every sleep,
and a short or partial pulse can clock some of its flops and not others.

We measured the cut pulse with ``design/sleep_high_phase.sp`` (whole macro,
32 uA, typical, schematic, run from ``build/design`` and read with
``design/sleep_high_phase.py``). The deck runs to a settled ``clk`` edge
after 800 ns and then raises pd at a set offset from it, once for each
offset. The offset below is taken between the crossings of vdd/2 by ``clk``
and by pd at the macro's pin.

=================== ================= ========== ==================
pd after clk (ns)   Pulse width (ns)  Peak (V)   Settled high (ns)
=================== ================= ========== ==================
-0.50               0.16              0.94       11.63
0.74                1.69              1.86       11.63
1.25                2.21              1.89       11.63
1.76                2.72              1.90       11.63
2.76                3.72              1.90       11.63
4.76                5.72              1.90       11.63
8.76                9.72              1.90       11.63
=================== ================= ========== ==================

``clk`` falls about 0.96 ns after pd rises, wherever pd lands in the high
phase. A pd edge just before ``clk`` rises, while the gate has already
passed ``ck``, leaves a runt that misses full swing.

The pin rule is now that pd rises only while ``clk`` is low. The rewake
bench obeys it. Its sleep request goes through a kit ``dfrtn_1`` clocked
on the falling edge of ``clk``, and the wake request resets that flop, so
pd still falls at once. The short sleep's wake request comes from pd
itself through an ideal 10 ns line, because the rise of pd now waits for a
``clk`` edge. The post script counts every ``clk`` pulse that crosses 10%
of vdd but not 90%, crosses vdd/2 more than once, or is narrower at vdd/2
than half the settled high phase, and the row ``clean_sleep`` allows none.

======================= ========= ============== ================= ===============
Rewake bench            Corner    bad_clk_pulses narrowest_clk_ns  clk_high_ns
======================= ========= ============== ================= ===============
falling edge (default)  typical   0              13.69             13.70
falling edge (default)  fast_hot  0              10.45             10.45
``sleep_on_rise=1``     typical   2              2.07              13.70
``sleep_on_rise=1``     fast_hot  2              1.85              10.45
======================= ========= ============== ================= ===============

These come from ``signoff sim signoff/flocco.toml rewake`` with the
extracted core and the rest of the macro as schematic. With the parameter
``sleep_on_rise=1`` the bench's flop samples on the rising edge of ``clk``
instead, which breaks the rule, and both sleeps then leave a short pulse.
With the default flop the short sleep lasts 10.7 ns and the long one 990 ns
at typical (10.5 ns and 983 ns at ``fast_hot``), and every wake still masks
exactly 8 cycles. A stop that waits for ``ck`` low before the clamp acts
would lift the rule, and is later work.
