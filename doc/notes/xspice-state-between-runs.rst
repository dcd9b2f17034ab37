Digital state kept between runs of the macro model
==================================================

The ``macro_model`` bench runs the whole-macro model at 1, 16 and 32 uA in
one ngspice session, as the other command benches do, with ``alter`` on the
control current and ``destroy all`` between the transient runs. In the first
run of the bench the model gave its first ``clk`` edge at 1 uA and none at
16 or 32 uA, although ``ck`` ran at both.

The XSPICE digital instances (the flops and the clock-gate latch of
``flocco_behav``) keep their state from the end of one analysis into the
next. The shift register ended the 1 uA run full, and the gate never saw the
reset level of pd at the start of the next run, so it stayed closed. A
two-run deck of the model alone showed the same with no bench around it.

The bench now issues ``reset`` after each run. The altered current survives
it, and the second run of that two-run deck then matched a run on its own
(first ``clk`` edge at 393 ns at 32 uA, periods of 35.84 ns). An integrator
who runs several transient analyses in one session must do the same, and
the README says so.
