Model start delay after the wake-up window
==========================================

The model placed the first rising ``ck`` edge a fitted number of settled
periods after pd falls, bounded to 0 to 1.5 periods. Once the wake-up
charge path was added, the ring waits for the window and for ``vbc`` to fall
from vdd before it runs, a nearly fixed time, so in periods the start grows
with the current: 0.85 periods at 2 uA and 1.92 at 32 uA at typical, on the
extracted macro. The fit of one number of periods came out at the bound of
1.5 at every corner (``make signoff``, model bench), and the clip hid it,
because the ``model`` row judges the frequency only.

The model now holds the ring for a fixed start time after pd falls, on a
second internal node that ramps from 0 to 1 over that time, and then starts
it a number of periods before its first edge. The model bench runs the model
once at a known start (30 ns and 0.5 periods), fits the transistors' lag at
2, 8 and 24 uA as more time plus more periods by bounded least squares, and
runs the model again with the fitted start for the comparison. The known
start is long enough for the model's pin to charge, so the lag adds
linearly.

A refit of the typical run's records, with the first drawn window, gave a
start time of 42.4 ns and 0.78 periods, and the model's first edge then came
within 2.7 ns of the transistors' at 4, 16 and 32 uA (of 239, 94 and 68 ns).
With the window restored (the note on the wake-up window), ``make signoff``
fitted 27.2, 26.1 and 27.3 ns and 0.76, 0.81 and 0.75 periods (typical,
``slow_cold``, ``fast_hot``), and the first edges differ by 6.0 to 9.0 ns
at 4 uA, under 0.8 ns at 16 uA and 3.0 to 5.5 ns at 32 uA. The lag is not
quite a fixed time plus a share of a period: the error is up to 4% of the
delay from pd to the first edge at 4 uA and up to 13% at 32 uA, where that
delay is only 40 to 50 ns. The model bench prints these differences as
``start_err_4u_ns``, ``start_err_16u_ns`` and ``start_err_32u_ns``, and no
row judges them. The model's defaults are the fit at typical.
