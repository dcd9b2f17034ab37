pd raised as the control current is cut
=======================================

The pin rules let pd rise at any time and ask only that pd be high
whenever the control current is below 1 uA. A converter that switches its
bias DAC off together with its sleep request keeps both rules, and the
macro then neither slept nor restarted masked. The pd shaper takes a
request only in its window after a fall of ``ck`` (or while ``ready`` is
low), and once the current was gone the ring never reached that window.

The case
--------

The cut bench (``benches/cut.sp``) wakes the whole macro at 16 uA from an
ideal source with 2 pF and no resistive path (``rsource`` of 1e15 ohm in
``benches/macro.inc``, which the operating point needs). Twenty estimated
ring periods later, pd rises 12 ns after a fall of ``ck``, just after the
window, and the source current falls to zero in 20 ns from the same
moment. It comes back in 20 ns once the sleep has passed, counted from the
rise of pd, and pd falls 20 ns after that. The post (``flocco/cut.py``)
counts the wake as bad unless the shaper left ``clk`` untouched (every
period around the pulse within 2% of settled) or took the sleep with every
``clk`` pulse whole and exactly eight cycles masked after it.

On the sources before the repair, with every leaf extracted (``signoff sim
signoff/flocco.toml cut --corner typical,slow_cold`` with the bench and its
rows added), no run took the sleep within its pulse:

========== ======= ========================= ==================================
Corner     Sleep   Longest ``clk`` high (ns) Outcome
========== ======= ========================= ==================================
typical    100 ns  86.0 (23.2 settled)       not taken, wake not masked
typical    300 ns  279.6                     not taken, wake not masked
typical    3 us    368.8                     taken 435 ns after pd rose
slow_cold  100 ns  32.6 (28.7 settled)       not taken, wake not masked
slow_cold  300 ns  158.4                     not taken, wake not masked
slow_cold  3 us    2862                      not taken, 1.03 uA in the sleep
========== ======= ========================= ==================================

Cause
-----

The ring runs on after pd rises until its next fall of ``ck``. The stage
that must bring that fall charges from the stage sources, whose gates
follow the input diode, and with the source cut the input device's current
decays as the source's own capacitance drains into it (2.2 uA 50 ns after
the cut). The ring crawls, ``clk`` rises and stays high, and the shaper
never sees the window. When the current comes back the ring goes on from
where it stalled and the counter was never reset.

Three other repairs were weighed and not built. A time limit in the shaper
cannot tell a stall from a slow ring: the high phase of ``clk`` at 1 uA
lasts up to about 340 ns at ``slow_cold``, so a limit above that lets
``clk`` stand high through a 100 ns sleep, and a shorter one cuts running
``clk`` pulses at low currents. A longer window only moves the failing phase
later in the low phase. A detector of the lost current sees a legal current
for a long time, because the source's capacitance keeps feeding the mirror
(still 2.2 uA 50 ns after the cut at typical).

Fix
---

The input mirror's diode connection now runs through a transmission gate
from the input cascode's drain (``diode``) to the gates of the input device
and its copies (``vbp``). The shaper's new output ``track``, a NAND of the
filtered pd and ``accb``, opens it from the request until the latch sets.
The copies then keep the current of the moment pd rose, the ring runs on at
that current to its next fall of ``ck``, and the shaper takes the sleep
there. The gate closes again when the sleep is taken, so the park and the
wake-up charge path act on both sides as before, and when an ignored pulse
ends. No row needed a second attempt.

After the repair every run of the bench takes the sleep at the next fall of
``ck`` and masks eight cycles. The two clean-clone CI runs (``make check``,
every leaf extracted), before and after the change of the note "Helper
strength for a 10 pF source", gave the same figures to the digits shown:

========== ============= =========================== ======================
Corner     Sleeps        pd to ``pds`` (ns)          Last ``clk`` pulse
                                                     before the sleep (ns)
========== ============= =========================== ======================
typical    100 ns        58.6                        23.68 (23.24 settled)
slow_cold  100 ns, 300   77.7                        30.62 (28.67 settled)
           ns, 3 us
fast_hot   100 ns        43.3                        18.42 (18.14 settled)
========== ============= =========================== ======================

The last ``clk`` pulse before the sleep runs long, by 1.9%, 6.8% and 1.5%,
because the source has begun to fall before the gate opens. The filter and
the NAND take a few nanoseconds, most at ``slow_cold``, and the held
current is the one of that moment. The gate's own charge moves ``vbp`` by
about 1 mV as it opens (schematic, typical, 16 uA). The supply current in
the 3 us sleep at ``slow_cold`` is 0.0020 uA.

The schematic runs of the pulse, wake, rewake, controller, leak, 1 uA wake,
tune and supply benches at every corner met every row after the repair
(``signoff sim signoff/flocco.toml ... --schematic``), and the CI run above
met every row of every configuration. The drawn core keeps
its outline. The gate sits left of the mirror row, so ``vbp`` is the gate
strap, about 8 um of metal2 and the gate's strips, with 0.04 fF to
``track`` and 0.09 fF to ``track_b`` (extracted). The shaper grew from
56.7 by 38.2 um to 60.9 by 40.0 um, and the macro from 189.7 by 148.95 um to
193.88 by 151.75 um, with one more channel track for ``track``.
