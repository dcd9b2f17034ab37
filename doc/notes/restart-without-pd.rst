Start without pd
================

The pin rule asks for pd high while vdd ramps and whenever Ictl is below
1 uA, because a ring whose three nodes start from ground together can run
in its in-phase mode at about three times the frequency (the design
description, section Pins). We ran both cases against the rule on the
schematic, outside CI, with the usual bench source (10 Mohm and 1 pF across
an ideal current) and ``ck`` loaded by two kit inverters.

In ``design/core_powerup.sp`` vdd ramps from 0 V to its corner value in
10 us with pd low and 16 uA applied. In ``design/core_dropout.sp`` the ring
runs at 16 uA at ``fast_hot``, the current is removed for 50 us and then
restored. Edges of ``ck`` are taken at half the instantaneous vdd, and a
cycle counts as in-phase when n1, n2 and n3 all cross 0.4 vdd within 5 ns of
each other.

================== ========== ===================== ================ ============
Run                Corner     First ``ck`` edge     In-phase cycles  Final period
================== ========== ===================== ================ ============
vdd ramp, pd low   typical    5.92 us (vdd 1.06 V)  1                61.3 ns
vdd ramp, pd low   slow_cold  7.39 us (vdd 1.26 V)  2                78.0 ns
vdd ramp, pd low   fast_hot   4.13 us (vdd 0.78 V)  1                46.2 ns
loss of Ictl       fast_hot   running throughout    0                46.2 ns
================== ========== ===================== ================ ============

On a supply ramp the in-phase mode does occur. All three nodes start from
ground, cross together and reset each other, and the ring then needs one or
two cycles to break into the normal three-phase order (n1, n3, n2). At
``slow_cold`` this gave one period of 34 ns among periods of about 160 ns.
After that every run settles at the period of the tune runs at 16 uA. The
in-phase mode did not persist in any run, but the first edges after a ramp
with pd low are not in a known phase and a counter on ``ck`` could see a
spurious edge, so the pin rule must stay as written in the datasheet.

During the loss of Ictl the ring does not stop. The 10 Mohm across the bench
source still draws about 0.13 uA through the mirror (a period of 5.39 us),
which is far more than the leakage of the reset devices, so the nodes never
all settle at ground. The first periods after the current returns are
already at the settled value. A source with no resistive path could drain
the nodes and restart the ring from ground as on a supply ramp. That case
was not run.
