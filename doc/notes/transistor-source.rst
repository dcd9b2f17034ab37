Control source of kit transistors
=================================

The benches' usual control source is an ideal sink behind 10 Mohm, which
recovers at once after a sleep. A real bias generator does not. With
``tsource = 1`` the benches that include ``benches/macro.inc`` draw Ictl
through a cascoded NMOS mirror of kit transistors instead (20/1 diode,
main device and cascode, a 5/1 cascode diode), with its own reference
currents and 1 pF on each bias line. In pd the pin clamp pulls its output to
vss, so its cascode and main device leave saturation, and at every wake the
sink must recover while the pin charges.

Results of ``make source-recovery``, which runs the wake bench at 16 and
32 uA and the 1 uA wake bench with ``tsource=1`` at the three corners, on
the core's schematic. The recovery is the time from pd falling until the
sink's current stays within 2% of its settled value. The first group is
with the bench's 1 pF on the pin, and the 2 and 10 pF figures at 16 and
32 uA come from the same run, because the ``first_clk`` row asks for them.

======= ========= ========== ========== ========== ===============
Ictl    Corner    Recovery   pd to clk  pd to      first_clk
                  (1 pF)     (1 pF)     ready      error, worst
======= ========= ========== ========== ========== ===============
1 uA    typical   2010 ns    8.31 us    7.35 us    0.0044%
1 uA    slow_cold 1447 ns    10.94 us   9.69 us    0.0072%
1 uA    fast_hot  1320 ns    5.89 us    5.20 us    0.0033%
16 uA   typical   58 ns      643 ns     573 ns     0.0087%
16 uA   slow_cold 68 ns      821 ns     731 ns     0.013%
16 uA   fast_hot  15 ns      486 ns     433 ns     0.153%
32 uA   typical   6.7 ns     347 ns     310 ns     0.0070%
32 uA   slow_cold 6.3 ns     446 ns     398 ns     0.018%
32 uA   fast_hot  7.6 ns     264 ns     237 ns     0.018%
======= ========= ========== ========== ========== ===============

With 2 and 10 pF the sink recovers within 8 to 35 ns at 16 and 32 uA. At
every point the sink has settled well inside the eight masked periods, and
the first ``clk`` periods stay within 0.16% of settled, so the pin table
asks of a source only that it settle within the masked periods.

The sink is a plain bench source and not a reference design. It delivers
12 to 19% less than its set current, judged by the frequency (27.1 against
31.0 MHz at 32 uA and typical, 1.04 against 1.23 MHz at 1 uA). By an
estimate from its sizes, not a run, its main device works with too little
drain voltage below the cascode. Its frequencies are therefore not
comparable with the ideal source's, and the rows that need a set current use
the ideal source. The rewake rows at 32 uA run with both sources in CI.
