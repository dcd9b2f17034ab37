Reset comparator with a switched bias source
============================================

The reset generator releases ``rst_n`` once a comparator finds ``vddl`` near
``vdd``. In the kept design the comparator's two sinks have their gates on
``vddl`` and sit in series with switches on ``rst_b``, so they conduct only
between pd falling and the release. We tried a variant that fed both sinks
from an nfet mirror, biased by a switched ``pfet_01v8_hvt`` source (gate on
pd, series device on ``rst_n``). Its reference diode was a standard-threshold
pfet, and the sense pfet was twice the reference with its body on ``vddl``.

The variant released the reset too late at ``fast_hot``. The first ring edge
came 0.38 ns before the release, and the long, mid and cold wakes masked 9,
10 and 10 cycles instead of 8. Its trip point sat within 10 mV of ``vdd``, so
the release waited for the slow tail of the rail's charge. The kept
comparator releases with ``vddl`` 6 to 33 mV below ``vdd``.

.. list-table:: Rewake bench at 32 uA, worst of four wakes (schematic)
   :header-rows: 1

   * - Comparator
     - Corner
     - Reset margin
     - ``vddl`` at the release
   * - switched bias source
     - typical
     - 2.30 ns
     - 1.7989 V
   * - switched bias source
     - slow_cold
     - 7.13 ns
     - 1.7097 V
   * - switched bias source
     - fast_hot
     - -0.38 ns
     - 1.8806 V
   * - sinks gated by ``vddl`` and ``rst_b`` (kept)
     - typical
     - 5.23 ns
     - 1.7818 V
   * - sinks gated by ``vddl`` and ``rst_b`` (kept)
     - slow_cold
     - 9.95 ns
     - 1.7041 V
   * - sinks gated by ``vddl`` and ``rst_b`` (kept)
     - fast_hot
     - 2.02 ns
     - 1.8570 V

The figures come from ``signoff sim signoff/flocco.toml rewake --corner
CORNER --schematic -j 1``, each variant in its own copy of the tree. Both
variants leave the leak bench at about 15 nA at ``fast_hot`` (0.0154 uA for
the variant, 0.0153 uA for the kept design, same command with ``leak``). We
kept the first comparator, which also matched the drawn layout. Its devices
were resized afterwards for the wiring of the drawn stage (see the note on
the late reset release of the drawn output stage), and the figures above are
from the sizes before that.

We also ran the kept comparator with three times the decoupling on ``vddl``
(W = 540 um). It still waited for the rail and released at 1.753 V at
``typical`` and 1.812 V at ``fast_hot``. The header then charged the rail so
slowly that the release came 4.7 and 5.5 ns after the first ring edge, and
the cold and long wakes masked 9 cycles. The decoupling cannot grow without
a wider header.
