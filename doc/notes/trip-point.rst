Trip point of the ring buffer
=============================

The ring period is set by the trip point V_T of the first inverter in each
stage buffer, so we swept it at DC before sizing the ring (the design description,
section Ring). The inverter is a strong ``nfet_01v8`` (W/L 8/0.15) against a
weak ``pfet_01v8_lvt`` pull-up (W/L 0.42/1). At the trip point the NMOS is in
weak inversion, where its gate voltage follows the log of the pull-up current
rather than the supply, and the pull-up keeps about 0.8 V of overdrive at
typical (0.4 V at ``slow_cold``, from the model's threshold at the trip
point).

The figures below come from ``design/core_trip.sp`` on the schematic of
``flocco_stage`` (source off, reset open, the ring node swept from 0 to
1.2 V). V_T is the input at which the inverter output crosses half the rail.

========= ============= ============= ======
Corner    V_T at 1.71 V V_T at 1.89 V Change
========= ============= ============= ======
typical   0.589 V       0.607 V       3.1%
slow_cold 0.648 V       0.671 V       3.6%
fast_hot  0.505 V       0.519 V       2.8%
========= ============= ============= ======

A 3% rise of V_T with the supply would move the frequency by the same amount,
but the buffer and reset delays shrink as the supply rises and cancel most of
it. The ring at 16 uA moves by 0.2 to 1.2% across 1.71 to 1.89 V at every
process corner at -40, 27 and 125 C (``design/core_ring.sp`` with the supply
and temperature set per run, schematic), and the supply bench read at most
1.16% at ``fast_hot`` on the schematic. The cascode pull-up that we held in
reserve is therefore not needed.

Before settling on these sizes we also swept weaker pull-ups (W/L 0.42/2 to
0.42/8). They change the supply dependence of V_T very little, because it is
set by the NMOS subthreshold slope, but they slow the release of the next
stage by more than a nanosecond at 32 uA (see the note on the ring stage
delay).
