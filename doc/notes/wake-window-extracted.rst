Wake-up window doubled by the drawn timer node
==============================================

The wake-up window, from pd falling until ``join`` closes the series switch,
was sized on the schematic. There the wake bench at 16 uA gives 18.0, 23.5
and 13.7 ns (typical, ``slow_cold``, ``fast_hot``; ``signoff sim
signoff/flocco.toml wake --schematic``). The first sign-off run with the
drawn core and output stage gave 37.3, 52.2 and 27.7 ns (``make signoff``),
and the window then took most of the start-up: ``startup_32u`` came to 1.91,
1.97 and 1.98 periods against the limit of 2.

Cause
-----

The timer node is a weak 0.42/6 pfet charging a 2/2 gate capacitor of about
35 fF. The extraction added about 21 fF of wiring to it: 6.6 fF to vss,
4.1 fF to pd, 1.6 fF to vdd and 7.5 fF to ``hold``, the output of the
timer's own inverter. The last of these acts by Miller coupling: as the
timer nears the trip point, ``hold`` falls and pulls it back. The buses ran
side by side in both channels of the wake-up row, from the metal3 spines at
the left edge to their last devices.

Attempts
--------

Each attempt was judged with ``signoff run signoff/flocco_core.toml`` (DRC,
LVS and extraction) and ``signoff sim signoff/flocco.toml wake --at
control=16u --at csource=1p`` and ``signoff sim signoff/flocco.toml tune``
at the three corners, extracted.

=================================== ========================= ==========================
Attempt                             Window at 16 uA (ns)      ``startup_32u`` (periods)
=================================== ========================= ==========================
as first drawn                      37.3, 52.2, 27.7          1.91, 1.97, 1.98
timer buses between quiet nets      33.3, 45.9, 24.7          not run, 1.83, 1.88
and the timer pfet 0.42/3           17.1, 23.1, 12.8          1.39, 1.33, 1.52
=================================== ========================= ==========================

Figures are typical, ``slow_cold`` and ``fast_hot``. Moving the timer's
buses to the top of the gate channel, beside pd, which is still once it has
fallen, and between vdd and vss in the strip channel cut the coupling to
``hold`` from 7.5 to 1.15 fF, but the window fell only 10%. The rest of the
wiring stays, so the timer pfet was made twice as strong instead, which
brings the drawn window back to the one that the charge path was sized for.
On the schematic the window is now about half as long as drawn, so the wake
make targets that judge the charge path run on the extracted core.
