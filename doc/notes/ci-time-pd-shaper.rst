CI time with the pd shaper
==========================

The clean-clone CI run took 1690 s before the pd shaper came in. The shaper
adds about fifty devices and a slow window node to every transistor bench,
and the pulse sweep is the longest bench the project has, so the budget of
30 minutes on 8 cores is no longer met.

What we measured, each run on the extracted leaves:

- The tune bench took 10.1 minutes at typical on an otherwise idle machine
  (``signoff sim signoff/flocco.toml tune --corner typical``), and about 21
  minutes at each corner inside a clean-clone CI run, where every core is
  busy. Its time-out of 15 minutes would have failed it there, so it is 25
  minutes now.
- The pulse bench took 13.5 to 15.2 minutes a corner as one run of twenty
  pulses with three other simulations beside it. It now runs in two halves
  of ten pulses, 10.5 minutes each at typical beside four other
  simulations, so that no single run sets the end of the sign-off.
- signoff starts the runs in the order of the rows, the specification's
  first. The ``pd_pulses`` row is the first of the project's own rows, so
  its six runs start right after the specification's.
- ``make signoff`` gives the main configuration every core and runs the
  drawn cells' configurations beside it, where before it kept one core for
  them.

With these changes ``make check`` in a clean-clone CI run of the sources
that first carried the shaper took 4245 s, of which the rows of
``signoff/flocco.toml`` took 3459 s and its faults 610 s, far over the
budget. The long benches are the ones that simulate the whole
extracted macro for microseconds at a fine step (tune, rewake, pulse,
controller, the 1 uA wake), and the next step is to make those records
shorter or their netlists lighter, not to drop their rows.
