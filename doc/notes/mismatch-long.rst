Long mismatch run
=================

The ``mismatch`` row is judged in CI on 40 samples, which gives its sigma
to about 11% (one standard error). ``make mismatch-long`` runs the same
bench at typical on 200 samples with fixed seeds, on the extracted core like
the row itself, with ``signoff sim signoff/flocco.toml mismatch -j 6
--corner typical --samples 200``. It is not part of CI and took about
13 minutes on six cores. An earlier run of the same length on the core's
schematic, before the core was drawn and without the estimated wire loads,
is kept in the table for comparison.

================================== =========== =========== ===========
Figure at 16 uA, typical           40 samples  200 samples 200 samples
                                   extracted   extracted   schematic
================================== =========== =========== ===========
sigma over mean of the frequency   0.0149      0.0136      0.0136
mean frequency (MHz)                           14.43       16.63
sigma (MHz)                                    0.197       0.226
lowest and highest sample (MHz)                14.00,      16.00,
                                               14.97       17.21
================================== =========== =========== ===========

The 40-sample figure is the one in the results table of the README, from
``signoff run signoff/flocco.toml``. The longer runs put sigma over mean at
0.0136 on both netlists, so the higher 40-sample figure on the extracted
core is sampling spread, and splitting the devices into fingers with their
own draws has not changed the matching. The specification allows 0.02, and
the design budget is 0.015.
