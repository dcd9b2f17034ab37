Clock buffer for the ready logic
================================

The ready logic used to take its clock straight from ``ck``, the output of
the ring's third buffer. At 1 uA the stage node ramps at about 2 mV/ns, so
the buffer's first inverter leaves its output on a slow fall and ``ck``
rises in 2.5 to 4.5 ns (10 to 90%). The kit's flops are characterised for
clock edges up to 1.5 ns, so at the low end of the current range the
counter ran outside its characterised range.

Cause
-----

The first cut of the ``wake_1u`` bench (the whole wake sequence at 1 uA,
11.6 us of record) was run on the circuit before the change with
``signoff sim signoff/flocco.toml wake_1u --corner typical``, schematic,
with the logic's clock taken from ``ck``:

============================= ============== ==============
Run                           0.2 ns step    2 ns step
============================= ============== ==============
masked cycles                 8              ``clk`` never rises
rise of the logic clock       2.72 ns        not measured
============================= ============== ==============

With a 2 ns maximum step ``clk`` stayed under 20 mV through all 14 ring
cycles of the record, because the counter never reached its terminal count.

Fix
---

``flocco_out`` now contains two inverters on ``vddl`` between ``ck`` and the
logic's clock pins (net ``ckbuf``). The first is of minimum size, so the
core's own ``ck`` sees about 2 fF in place of the seven clock pins of the
logic. The second (W = 1 um NMOS, 2 um PMOS) drives those pins and a 5 fF
wire estimate. Every device is at minimum length, because ``vddl`` is
clamped to ``vss`` in pd and the buffer then has no supply to leak from.
With pd high, ``ck`` is low and so is ``ckbuf``. The clock gate now also
takes ``ckbuf``, so ``gck`` and ``clk`` follow the sharp edge.

The ``wake_1u`` bench now prints the slowest 10 to 90% rise and fall of
``ckbuf`` over every edge after the reset's release, and the same for the
core's ``ck``. The rows ``function_1u``, ``clock_rise_1u`` and
``clock_fall_1u`` hold them at every corner. The figures below come from the
schematic, one ``signoff sim signoff/flocco.toml wake_1u`` run at each corner
with a 0.2 ns maximum step.

=============================== ======== ========= ========
Figure                          typical  slow_cold fast_hot
=============================== ======== ========= ========
masked cycles                   8        8         8
``ckbuf`` slowest rise (ns)     0.19     0.22      0.22
``ckbuf`` slowest fall (ns)     0.07     0.08      0.07
core ``ck`` slowest rise (ns)   2.50     3.24      4.08
``ckbuf`` in pd (mV)            0.10     0.09      0.11
frequency at 1 uA (MHz)         1.207    0.960     1.619
=============================== ======== ========= ========

The lighter load on ``ck`` raised the frequency at 16 uA by 0.3% at typical
(16.29 to 16.33 MHz in the ``wake`` bench) and the power at 16 uA by
0.9 uW (175.8 to 176.6 uW). The leakage at ``fast_hot`` is unchanged at
0.0156 uA (``leak`` bench).

Time step
---------

The buffer does not make the count independent of the simulator's step. On
the changed circuit, the same bench with a 2 ns maximum step still leaves
``clk`` low at typical. The ``ckbuf`` edges are resolved there (ngspice cuts
its step to about 30 ps on them), but ``count_0`` falls from 1.8 V to 0 V
about 2 ns before the next edge, while ``ckbuf`` is flat at 0 V and
``rst_n`` stays at 1.8 V, at the point where ngspice drops from its 2 ns
step to a short one as the core's ``ck`` starts to move. The count is
therefore lost without any clock edge at the flop. Gear integration
(``method=gear``) does the same, so it is not trapezoidal ringing. We have
not found which node of the kit's ``dfrtp_1`` loses its state. The
``wake_1u`` bench keeps its step at 0.2 ns over the whole record, which
costs about two minutes a corner, and counts 8 at every corner.
