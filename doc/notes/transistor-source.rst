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

On the drawn core
-----------------

``make source-recovery`` now runs on the extracted core and output stage,
because the drawn wake-up window is about twice the schematic's. Its run on
the sources of this note gives, with the bench's 1 pF on the pin:

======= ========= ========== ========== ========== =============== ===============
Ictl    Corner    Recovery   Mean       pd to clk  pd to ready     first_clk
                             recovery                              error
======= ========= ========== ========== ========== =============== ===============
1 uA    typical   12988 ns   1083 ns    9.39 us    8.31 us         0.0049%
1 uA    slow_cold no figure  no figure  no figure  no figure       no figure
1 uA    fast_hot  12771 ns   804 ns     6.91 us    6.11 us         0.00089%
16 uA   typical   18.7 ns    81.8 ns    721 ns     642 ns          0.0044%
16 uA   slow_cold 74.4 ns    101.0 ns   893 ns     795 ns          0.0032%
16 uA   fast_hot  15.6 ns    64.1 ns    564 ns     502 ns          0.0083%
32 uA   typical   18.2 ns    44.3 ns    386 ns     345 ns          0.0039%
32 uA   slow_cold 24.0 ns    54.5 ns    480 ns     428 ns          0.016%
32 uA   fast_hot  9.0 ns     34.8 ns    304 ns     272 ns          0.0060%
======= ========= ========== ========== ========== =============== ===============

With 2, 5 and 10 pF the sink's current is within 2% from 9 to 50 ns after pd
falls at 16 and 32 uA, and the first ``clk`` periods stay within 0.11%.

At 1 uA the recovery figure reads about 13 us, near the end of the record,
but the sink has settled long before. On the extracted core its current dips
by up to 4% at every ring edge, which the pin couples back from the ring
(at typical the current means 830 nA from 1 us on, between 796 and 836 nA).
Each dip leaves the 2% band, so the first figure, from the samples, reads
the last dip. The wake benches therefore also print the mean recovery: the
time until the current's mean over one settled ring period stays within 2%.
It cannot read less than one period, and at 1 uA it reads just one period,
0.80 to 1.08 us. The run at 1 uA and ``slow_cold`` gave no figure, because
the bench's 14 us record holds only 9 ring periods with the sink (see the
note on the wake-up charge path at 1 uA), so it fails the target. The pin
table asks that the source settle within the eight masked periods, which
the sink does at every point that gave a figure.
