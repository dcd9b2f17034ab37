Leakage of the pd shaper
========================

The shaper stays on vdd in pd, so every device that is off there leaks into
the leakage row. Its first schematic used plain ``pfet_01v8`` devices, and the
leak bench at ``fast_hot`` read 0.907 uA against the limit of 0.5 uA, where
the macro had read 0.096 uA before (``signoff sim signoff/flocco.toml leak
--corner fast_hot``, shaper extracted). The shaper alone in pd, at an
operating point at ``fast_hot``, drew 0.846 uA. About 8 um of short plain
pfets are off in pd (the filter's pull-up, the latch's pull-ups and the
window's pull-up), and they leak far more than the nfets of the same width.

Every pfet of the shaper is now a ``pfet_01v8_hvt``, and the same operating
point draws 4.9 nA. The leak bench at ``fast_hot`` reads 0.100 uA on the
macro with the hvt shaper extracted, against 0.096 uA without the shaper. The hvt pfets are slower, which moved the wake latency
from pd to ``pds`` from 0.76 to 0.85 ns at typical and the shortest sleep
from 16.3 to 20.0 ns (design deck ``design/pd_shaper_typical.sp``).

The timer inverter's long pull-up first was an hvt pfet of 0.42/0.5. The
kit has no valid model bin for that size at ``slow_cold``, where ngspice
stops in its parameter check (a negative Dsub and Pclm) before any
transient. It is 0.84/0.5 now, a size that the output stage already uses.
