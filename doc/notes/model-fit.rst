Form and fit of the ring model
==============================

The first model ran at f = g I (1 - k I), a gain with a quadratic bend,
fitted at 2, 8 and 24 uA. On the extracted core it met the 3% limit at 4, 16
and 32 uA with errors of 1.13, 1.63 and 0.86% (typical, slow_cold,
fast_hot), always worst at 32 uA, where the fitted bend overshoots. The
circuit's own form is a period of three ramps plus three fixed delays, so
the model now runs at

    f = I / (Q + D I), a period of Q / I plus a fixed delay D,

and the same fit and comparison give 0.51, 0.77 and 0.31% (runs
``signoff sim signoff/flocco.toml model`` at the three corners, extracted
core). Q stands for the charge of three ramps, 3 C V_T, and D for the three
buffer and reset delays. At typical they come out at 1.01 pC and 6.2 ns.

The fit is made on the frequency itself. A straight-line fit of the period
against 1/I at the same three currents weights the 2 uA point far more and
misses 32 uA by 3.44% at slow_cold.

Record length
-------------

The model bench first sized its records like the tune bench, 17 periods of
the nominal estimate. The planted fault with narrow stage cascodes slows the
ring by a third or more at 32 uA, and the bench then stopped with "only 8 periods in
the record" instead of printing an error, which is no catch. The records now
hold 24 estimated periods, and the fault gives 3.49, 4.31 and 2.53% (runs
``signoff sim signoff/flocco.toml model`` on a patched copy, extracted core).
The bench takes about five minutes a corner.

Start delay
-----------

The ``ictl`` pin is held at vss in pd, and at a wake the model's pin charges
the bench source's 1 pF through its input diode like the circuit's mirror
does, so the model's first edge already comes earlier at high current. The
fitted start delay is the model's start value shifted by the mean
difference of the first-edge times at 2, 8 and 24 uA, which the bench gets
from one model run at a known start value.
