Output pulse while the gated rail charges
=========================================

The first output stage had its ``clk`` and ``ready`` pull-downs on pd and a
strong ``vddl`` clamp (W = 1 um, L = 0.15 um). In a wake after a 3 ns sleep
``ready`` rose to 0.72 V for a fraction of a nanosecond just after pd fell,
with ``rdy`` low (``design/out_wake_typical.sp``, ``typical``, schematic).
The clamp had pulled ``vddl`` to ground within 1 ns of pd rising, and when
the header turned on again the rail charged faster than the first inverter
of the ``ready`` buffer could follow. The second inverter's PMOS was then on
with its source on the rising rail and passed the pulse, while the pull-down
had already been released by pd. The ``clk`` driver does the same, but its
100 fF load kept the pulse small.

The pull-downs are now driven from the inverse of ``rst_n``, so they stay on
until the reset is released, 0.7 to 2 ns after pd falls with ``vddl``
already up. The clamp was also made weak (W = 0.42 um, L = 1 um), since it only has
to sink the header's off current. In the same deck and corner ``ready`` now
stays under 8 mV and ``clk`` under 16 mV before their first rising edges.
