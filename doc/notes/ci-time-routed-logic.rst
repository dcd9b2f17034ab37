CI time with the routed logic extracted
=======================================

Once the routed block of the ready logic had its layout key, every
transistor bench simulated its extracted netlist: 278 transistors and
1,177 capacitors of its wiring and cells, where the synthesised netlist
before had fewer cells and no wiring. A whole ``make check`` on 8 cores then took
3361 s, with 2402 s for the rows of ``signoff/flocco.toml`` on 5 cores and
931 s for its faults. The benches used about 194 core-minutes, twice as many
as before, and the fault on the ``model`` row reran the model bench at its
three corners one after another, 5 minutes each.

These changes brought a clean-clone run of ``.ci/run`` to 1643 s, with
1171 s for the rows and 375 s for the faults:

- ``benches/macro.inc`` selects ngspice's KLU solver. On the wake bench at
  typical it took 59 s against 79 s, and the figures moved in the last
  digits only (settling error 0.022% against 0.019%).
- The wake bench's record is 41 periods of the tune bench's estimate, as
  before at 16 uA, and about 40% shorter at 32 uA.
- The model bench takes the core extracted and the output stage and the
  routed logic from their netlists, as it did before the logic was drawn.
  Neither sets the frequency that the row compares.
- ``make signoff`` gives the main configuration all cores but one and runs
  the three drawn cells' configurations one after another on that one.
- The controller example's sequence is three bursts of 16 to 20 periods.

The figures of every row stayed within their earlier spread, and every
configuration ends ``SIGNOFF PASS``.
