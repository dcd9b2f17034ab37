Power-down leakage of minimum-length PMOS
=========================================

The first netlist drew 976 nA from vdd with pd high at ``fast_hot``, five
times the core budget (``design/core_leak.sp``, ``fast_hot``, schematic).
An operating-point listing put about 320 nA in each of three devices: the
output inverter pull-ups of stages 1 and 3 and the pull-up of the pd
inverter. All three are ``pfet_01v8`` at L = 0.15 um and are off in pd with
the full rail across them.

At ``fast_hot`` the off current of a ``pfet_01v8`` falls steeply with
length. A single-device run with Vds = 1.89 V gave about 190 nA/um at
0.15 um, 1.1 nA/um at 0.2 um, 28 pA/um at 0.25 um and 1.7 pA/um at
0.35 um. The ``pfet_01v8_lvt`` is far leakier, about 200 nA/um at 0.5 um and
24 nA/um at 1 um, which is one reason the trip inverter pull-up is kept at
L = 1 um rather than shorter.

The fix was to draw the buffer output pull-ups at L = 0.2 um and the pd
inverter pull-up at L = 0.5 um. The final core draws 14.8 nA at the
operating point (same deck and corner). The longer buffer pull-up cost about
1.4% of f(32 uA) at ``slow_cold``, from 23.9 to 23.6 MHz
(``design/core_ring.sp``, ``slow_cold``, schematic).
