Ring too slow at slow_cold
==========================

The first ring used a trip inverter of W/L 4/0.15 (``nfet_01v8``) against
0.42/4 (``pfet_01v8_lvt``). It ran at 20.3 MHz at 32 uA at ``slow_cold``,
just over the specification's 20 MHz and short of the 23 MHz budget
(``design/core_ring.sp``, ``slow_cold``, schematic).

The stage delay was the cause. At 32 uA and typical each stage spent about
4.5 ns outside its ramp, against 8.5 ns of ramp. About 1.7 ns of that was the
weak pull-up charging the output inverter input after the node was reset,
and about 1.4 ns was the slow fall of the trip inverter output while the
ramp crossed V_T. A delay that does not scale with 1/I also bends the tuning
curve. Runs at 8 and 32 uA put the delay at 35% of the ramp at 32 uA, which
a model with a fixed delay per stage turns into about 3% of linearity error.

We doubled the NMOS to 8/0.15 and shortened the lvt pull-up to 0.42/1. The
stronger NMOS sharpens the fall, the stronger pull-up releases the next stage
sooner, and the two together leave V_T almost where it was. With the final
netlist f(32 uA) at ``slow_cold`` is 23.6 MHz and the worst linearity error
over 4 to 32 uA is 1.8% (``design/core_ring.sp`` at ten currents,
``slow_cold``, schematic). The cost is crowbar current in the trip inverter
while each node is above V_T. At 16 uA and typical the core current,
averaged over eight settled periods, rose from 90.2 to 93.4 uA (same deck,
``typical``, both with the final bias).
