Power over its budget
=====================

The macro draws 175.8 uW at 16 uA, 1.8 V and typical, against the 160 uW
that the design description, section Budgets, sets aside for it. The
specification's limit of 400 uW is met with a wide margin (the wake bench in
``signoff run signoff/flocco.toml``, ``typical``, schematic).

Most of it is bias current. At 16 uA six branches of the core carry current
from vdd: the input branch, the three stage sources at Ictl each, the
replica feed at a quarter of Ictl and the replica sink at about 1.2 times
Ictl. That is about 84 uA, or 151 uW, before the trip inverters' crowbar
current while each node sits above V_T (about 3 uA) and the ``CV^2 f`` of
the buffers, the logic and the 100 fF on ``clk``. The core alone draws about
168 uW (``design/core_ring.sp``, ``typical``, schematic).

We made no change for it. Taking the budget back would mean a smaller
replica sink, which costs headroom of the mirror at ``slow_cold`` (see the
note on the replica sink), or stage currents below Ictl, which would change
the ring itself. The figure is recorded here so that a later change to
the bias can be weighed against it.
