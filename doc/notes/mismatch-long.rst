Long mismatch run
=================

The ``mismatch`` row is judged in CI on 40 samples, which gives its sigma
to about 11% (one standard error). ``make mismatch-long`` runs the same
bench at typical on 200 samples with fixed seeds, on the schematic like the
row itself, with ``signoff sim signoff/flocco.toml mismatch -j 3 --schematic
--corner typical --samples 200``. It is not part of CI and took about
13 minutes on three cores.

================================== =========== ===========
Figure at 16 uA, typical           40 samples  200 samples
================================== =========== ===========
sigma over mean of the frequency   0.0121      0.0136
mean frequency (MHz)                           16.63
sigma (MHz)                                    0.226
lowest and highest sample (MHz)                16.00, 17.21
================================== =========== ===========

The 40-sample figure is the one in the results table of the README. The
200-sample run comes from the schematic as it stood in the work tree during
the run, which no longer carries the core's estimated wire loads because the
core is being drawn. Its mean is 1.8% above the 16.33 MHz of the ``wake``
bench at typical, which still had those loads. We did not run the nominal
schematic without them, so that shift is not split between the loads and
the sampling. The specification allows
0.02, and the design budget is 0.015, so the longer run keeps about 10% of
margin to the budget.
