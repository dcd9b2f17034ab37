Wake-up charge path at 1 uA with a large source
================================================

At 1 uA the source's capacitance is the hardest case for the wake-up charge
path, because Ictl alone would take microseconds to bring the pin to its
running voltage. The helper diode charges the pin during the hold whatever
Ictl is, and the copies carry the rest of the charge. The first two ``clk``
periods come within 0.7% of settled with 5 and 10 pF on the source, with the
ideal source and with the transistor sink, at every corner. The masked
periods before them still run short with 10 pF (the shortest ``ck`` period
is 59 ns at ``fast_hot`` against 604 ns settled), which the mask hides and
the ready logic's constraint covers.

Results of ``make wake-1u-csource``, which runs ``signoff sim
signoff/flocco.toml wake_1u --schematic -j 2 --corner
typical,slow_cold,fast_hot --at csource=5p,10p --at tsource=0,1``, on the
core's schematic (``tsource=1`` is the transistor sink):

========= ======= ======= =========== =========== ========== ============
Corner    Source  csource first_clk   pd to clk   pd to      Shortest ck
                          error                   ready      period
========= ======= ======= =========== =========== ========== ============
typical   ideal   5 pF    0.0042%     6.44 us     5.63 us    594 ns
typical   ideal   10 pF   0.0071%     5.37 us     4.55 us    189 ns
typical   sink    5 pF    0.0029%     7.55 us     6.59 us    668 ns
typical   sink    10 pF   0.0011%     6.22 us     5.26 us    195 ns
slow_cold ideal   5 pF    0.0097%     8.52 us     7.50 us    961 ns
slow_cold ideal   10 pF   0.00042%    7.80 us     6.77 us    568 ns
slow_cold sink    5 pF    0.010%      10.39 us    9.13 us    1162 ns
slow_cold sink    10 pF   0.0071%     9.44 us     8.18 us    633 ns
fast_hot  ideal   5 pF    0.0059%     4.42 us     3.82 us    257 ns
fast_hot  ideal   10 pF   0.614%      2.93 us     2.34 us    59 ns
fast_hot  sink    5 pF    0.0065%     4.96 us     4.27 us    267 ns
fast_hot  sink    10 pF   0.673%      3.22 us     2.55 us    59 ns
========= ======= ======= =========== =========== ========== ============

Every run masks exactly eight cycles, and the logic clock's edges stay under
0.24 ns. The transistor sink delivers less than its set 1 uA (the ring runs
at 1.04 MHz at typical against 1.23 MHz with the ideal source). By an
estimate from the sizes, not a run, its 5/1 cascode diode sets the mirror
device's drain only about 50 mV above vss in weak inversion, under the
100 mV or so that the device needs to saturate, so it loses about 15%. The
macro is not at fault there, but a designer of the source should know that a
cascode bias sized for 32 uA does not suit 1 uA.

The latency at 1 uA is long because eight ring periods of about 1 us come
before the first ``clk`` edge. A larger source shortens it, because the pin
charge runs the masked periods fast.
