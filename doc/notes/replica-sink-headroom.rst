Replica sink starved at 32 uA
=============================

The cascode gate ``vbc`` is made by a small diode-connected ``pfet_01v8``
whose current is pulled down by an NMOS mirror fed from the uncascoded
replica copy on ``vbp``. In the first netlist the NMOS diode, its mirror and
the feed switch were W/L 4/2, 4/2 and 4/0.5, all at Ictl.

At ``slow_cold`` and 32 uA the NMOS diode needed so much gate voltage that
the replica copy above it left saturation. ``vbc`` then stayed at 0.38 V,
the same as at 16 uA, instead of falling with the current. The mirror main
devices were left with 77 mV of source-drain voltage against a saturation
voltage of 151 mV, and the ``ictl`` pin sat at 0.410 V, just over the 0.4 V
budget (``design/core_bias.sp``, ``slow_cold``, schematic).

The same fault came back once in a smaller form. With the feed cut to a
quarter of Ictl into a 2/1 diode through a 2/0.5 switch, the replica carried
only 26.9 uA at 32 uA at ``slow_cold``, under the Ictl that the replica must carry
(the design description, section Input mirror and bias).

The cure in both cases was a lower current density in the feed switch and
the NMOS diode. The final feed is a 10/1 copy at a quarter of Ictl into a 4/1
diode through a 4/0.5 switch, and a 16/1 sink returns it to Ictl. The
replica diode is 7/1. At 32 uA and ``slow_cold`` the replica carries
36.9 uA, ``vbc`` sits at 0.238 V, the main devices keep 193 mV against
130 mV, and the pin sits at 0.437 V (same deck and corner). The replica
carries 1.14 to 1.3 times Ictl at every corner from 1 to 32 uA. ``vbc``
stays above the 0.15 V below which we would move the cascodes to the
lvt flavour, so the cascodes remain ``pfet_01v8``. In the ring at 32 uA
``vbc`` averages 0.238 V and dips to 0.211 V on the ring edges
(``design/core_ring.sp``, ``slow_cold``, schematic).

The replica diode was later cut to 4/1 to give the main devices more headroom
in the ring (see the note on the core redraw). The figures above are for the
7/1 diode, and ``design/core_bias.sp`` was not rerun with 4/1.
