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

On the drawn core
-----------------

The figures above were made on the schematic with the first timer. After the
drawn timer was made stronger (the note on the wake-up window), the window
on the schematic is about half as long as drawn, so ``make
wake-1u-csource`` now runs on the extracted core, with the output stage
extracted too. Its run on the sources of this note gives:

========= ======= ======= =========== =========== ========== ============
Corner    Source  csource first_clk   pd to clk   pd to      Shortest ck
                          error                   ready      period
========= ======= ======= =========== =========== ========== ============
typical   ideal   5 pF    0.0046%     7.21 us     6.30 us    656 ns
typical   ideal   10 pF   0.0060%     6.01 us     5.10 us    185 ns
typical   sink    5 pF    0.0025%     8.45 us     7.37 us    738 ns
typical   sink    10 pF   0.0031%     6.98 us     5.90 us    189 ns
slow_cold ideal   5 pF    0.0014%     9.31 us     8.19 us    1051 ns
slow_cold ideal   10 pF   0.0013%     8.48 us     7.35 us    574 ns
slow_cold sink    5 pF    0.0025%     11.35 us    9.97 us    1270 ns
slow_cold sink    10 pF   0.0043%     10.27 us    8.89 us    636 ns
fast_hot  ideal   5 pF    0.0012%     5.14 us     4.44 us    277 ns
fast_hot  ideal   10 pF   0.218%      3.49 us     2.79 us    56 ns
fast_hot  sink    5 pF    0.0045%     5.78 us     4.98 us    288 ns
fast_hot  sink    10 pF   0.227%      3.86 us     3.06 us    56 ns
========= ======= ======= =========== =========== ========== ============

Every run masks exactly eight cycles and has no ``ck`` edge inside the
window. At ``slow_cold`` the sink delivers about 19% less than its set
current, so the ring runs at 0.725 MHz, and a 14 us record held only 9
periods after the first edge with 5 pF, while with 10 pF its last 8 periods
still spread by 1.3%. Those two runs gave no figure. The bench now records
20 us with the transistor sink (``tsource=1``) and keeps 14 us with the
ideal source, which the rows of CI run at 1 uA. The two ``slow_cold`` sink
rows of the table come from ``signoff sim signoff/flocco.toml wake_1u
--corner slow_cold --at csource=5p,10p --at tsource=1`` with the longer
record (run folder ``build/signoff/w1u-sink``, 8.4 minutes on 2 cores); the
other rows are from the 14 us record.
