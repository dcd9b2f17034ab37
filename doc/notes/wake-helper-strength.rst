Helper strength for a 10 pF source
==================================

The pin rules allow a control source of up to 10 pF, and the specification
asks that every period from the third on after pd falls at 16 uA is within
2% of settled, so the row binds with such a source at every corner. The row
``settle_csource`` ran at 5 pF only. With 10 pF at ``fast_hot`` the ring
periods 1 to 6 after a wake were 33.9, 41.7, 47.0, 50.1, 51.5 and 52.2 ns
against 52.8 ns settled, so the third was 10.8% short, and at ff, 1.71 V,
125 C it was 5.9% short (whole macro, every leaf extracted, wake bench).
Those periods are masked, so ``clk`` itself was clean, but the row judges
the ring.

Cause
-----

At each wake the helpers fill the pin during the wake-up window, which
closes after a fixed 14 to 25 ns. The helpers had the input device's own
W/L, so near the pin's running voltage they delivered only about twice
Ictl into it. With 10 pF at ``fast_hot`` the window closed before the pin
was up, the rest of the charge came through the input diode and pulled
``vbp`` down, and every stage ran fast until the pin had settled, with a
time constant of about 70 ns.

A helper stronger than the input device passes the running voltage
quickly but comes to rest above it, by the difference of their gate drops
at the same current. A small source drains that excess within its first
periods, but with 10 pF, where the window is long enough for the pin to
come near the helpers' rest, it makes the first periods long instead.
Between the two the helper's strength sets where a 10 pF pin stands when
the window closes.

Attempts
--------

Each attempt shortened the three helpers (40 um wide each, drawn as two
60 um halves) in the schematic and the layout alike, and ran the wake bench
on the extracted core with 10 pF (``signoff sim signoff/flocco.toml wake
--corner ... --at control=16u,32u --at csource=...``, and ``signoff sim
design/crossings.toml wake --corner fast_hot_low ...`` for ff, 1.71 V,
125 C). The figures are the third period against settled, with its sign
(positive is long), at 16 uA unless marked.

====== ============ ============ ============ ===================== ============
Helper typical      slow_cold    fast_hot     ff, 1.71 V, 125 C     fast_hot,
L (um)                                                              32 uA
====== ============ ============ ============ ===================== ============
1      -1.42        -0.10        -10.83       -5.87                 -2.12
0.5    +0.51        +0.04        +2.67        not run               +5.58
0.6    +0.22        not run      +0.46        +2.00                 +4.38
0.65   +0.04        +0.01        -0.82        +1.14                 +3.67
====== ============ ============ ============ ===================== ============

The L of 1 row is the design before the repair, with the mirror's hold gate
already in (the clean-clone CI run of those sources, and the crossing run).
L 0.5 overcharged the pin
at ``fast_hot``, and L 0.6 met ``fast_hot`` but missed at ff and 1.71 V by
a hundredth of a percent. L 0.65 meets the row at every corner and at that
crossing with about 0.9% in hand, and the 5 pF case stays under 0.24%.

Fix
---

The helpers are 40/0.65. The row ``settle_csource`` now runs at 5 and
10 pF at every corner, and ``design/crossings.toml`` has the same row at
its corners, ff and 1.71 V among them. At 32 uA with 10 pF the third period
still runs 3.7% long at ``fast_hot`` and 4.7% long at ff, 1.71 V, 125 C.
Those periods are masked, the specification's settling row is at 16 uA, and
the first two ``clk`` periods (``first_clk``, 16 and 32 uA, 2 and 10 pF)
stay within 0.07%. The pin rules say so.

The stronger helpers also overcharge a small source a little, which delays
the first ring edge. ``startup_32u`` with the bench's 1 pF went from 1.45,
1.37 and 1.62 periods to 1.55, 1.42 and 1.71 (typical, ``slow_cold``,
``fast_hot``, tune bench with the extracted core) against its limit of 2.
The first ``clk`` periods at 1 uA with 10 pF stay within 0.061%
(``wake_1u`` bench, extracted), and the leakage at ``fast_hot`` is
unchanged at 0.101 uA.

These standard 40/0.65 helpers rested far enough above the pin's running
voltage to delay start-up at 32 uA with a few pF on the source, and were
replaced by high-threshold units (note "Start-up with a few pF on the
source").
