Late reset release on the drawn output stage
============================================

The first drawn output stage released ``rst_n`` after the first ring edge at
``fast_hot``. The rewake bench gave a reset margin of -1.15 ns, and the long
wake masked 9 cycles (``signoff sim signoff/flocco.toml rewake --corner
typical,slow_cold,fast_hot -j 2``, extracted ``flocco_out`` and
``flocco_core``, schematic ``flocco_ready``). The schematic of the same
circuit had kept 2.02 ns of margin there.

The cause was the comparator of the reset generator. Its branches ran at
about 10 to 20 uA (reference pfet W = 0.5 um, sinks W = 0.42 um,
L = 2 um), and the extraction put about 24 fF of wiring on ``bias``, 34 fF
on ``near`` and 30 fF on ``far``, against a few fF of gates in the
schematic. At ``fast_hot``, after a 10 ns sleep with ``vddl`` still up, the
release came 6.6 ns after pd fell, against 2.0 ns on the schematic.

Scaling the sinks alone (W = 0.84 um, L = 0.5 um) made them stronger than
the reference pfet could follow, and ``near`` never rose, so the reset was
never released. Scaling every comparator device by four fixed ``fast_hot``
but failed ``slow_cold`` with a margin of -7.3 ns. A bench of the comparator
alone, outside CI, showed why. With the reference deep in strong inversion,
``bias`` sits a few hundred mV above ``vss`` and the trip stays near 1.69 V
at every corner, only about 20 mV under ``vdd`` at ``slow_cold``, where
``near`` then rises very slowly.

The sense branch now has half the reference's sink (reference pfet
W = 2 um, sense pfet W = 8 um, reference sinks W = 1.68 um, sense sinks
W = 0.84 um). The comparator alone trips at 1.588 V at ``typical``,
1.582 V at ``slow_cold`` and 1.607 V at ``fast_hot``. On the drawn stage
every row of the rewake bench is met at the three corners.

.. list-table:: Rewake bench at 32 uA (``signoff sim signoff/flocco.toml rewake --corner typical,slow_cold,fast_hot -j 3``, extracted ``flocco_out`` and ``flocco_core``)
   :header-rows: 1

   * - Corner
     - Reset margin
     - ``vddl`` at the release
     - Masked cycles, four wakes
   * - typical
     - 6.34 ns
     - 1.787 V
     - 8, 8, 8, 8
   * - slow_cold
     - 13.08 ns
     - 1.700 V
     - 8, 8, 8, 8
   * - fast_hot
     - 2.32 ns
     - 1.872 V
     - 8, 8, 8, 8
