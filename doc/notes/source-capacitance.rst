Capacitance of the control-current source
=========================================

In pd the pin clamp holds ``ictl`` at vss, and with it whatever capacitance
the bias generator has on its output. When pd falls, that capacitance is
charged to the pin's running voltage through the input diode. While it
charges, ``vbp`` is pulled far down and every stage source runs at many
times Ictl, so the first ring periods are short. With the bench's 1 pF this
is over within the first two periods, and ``settle`` ignores those. A larger
source capacitance stretches the fast start into the periods that ``settle``
judges.

The bench source's capacitance is the deck parameter ``csource`` of
``benches/macro.inc`` (1 pF by default). ``make csource-sweep`` runs the wake
bench at 16 uA with ``signoff sim ... --at csource=1p,2p,5p,10p`` at the three
corners and writes every figure into ``build/csource-sweep.txt``. We ran it
twice. The first run had the core's schematic with its estimated wire loads,
and the second the extracted core as it stands now, with the logic clock
buffer in ``flocco_out`` both times. The rest of the macro is the schematic
in both runs. A figure marked "miss" fails ``settle`` (at most 2%).

========= ========= ============== ============== ============= =================
csource   Corner    settle_err_pct settle_err_pct masked_cycles ready_to_clk_ns
                    (extracted)    (schematic)    (extracted)   (extracted)
========= ========= ============== ============== ============= =================
1 pF      typical   0.012          0.0099         8             69.4
1 pF      slow_cold 0.019          0.023          8             87.0
1 pF      fast_hot  0.0073         0.0092         8             52.9
2 pF      typical   0.0075         0.016          8             69.4
2 pF      slow_cold 0.016          0.019          8             87.0
2 pF      fast_hot  0.51           1.86           8             52.9
5 pF      typical   9.18 (miss)    18.6 (miss)    8             69.4
5 pF      slow_cold 0.19           0.54           8             87.0
5 pF      fast_hot  54.9 (miss)    67.4 (miss)    8             52.9
10 pF     typical   69.1 (miss)    75.6 (miss)    8             68.9
10 pF     slow_cold 28.6 (miss)    39.1 (miss)    8             87.0
10 pF     fast_hot  83.2 (miss)    85.9 (miss)    8             39.7
========= ========= ============== ============== ============= =================

The settled frequency does not move with ``csource`` (14.41, 11.49 and
18.88 MHz at typical, slow_cold and fast_hot on the extracted core), and
the masked count is exactly 8 everywhere in both runs, so the schematic
run's masked counts are left out of the table. Its ``ready`` to ``clk``
delays were 61.2, 77.8 and 46.2 ns, except 59.7 ns at 10 pF and typical and
25.4 ns at 10 pF and ``fast_hot``. The count is not a sufficient check at
large capacitance, though. At 10 pF and ``fast_hot`` ``ready`` leads the
first ``clk`` edge by 40 ns against a settled period of 53 ns on the
extracted core, because the first unmasked periods are still short.

The largest source capacitance for which ``settle`` and the masking rows
hold at every corner is therefore 2 pF in both runs. The margin there is
smallest at ``fast_hot`` (0.51% on the extracted core, 1.86% on the
schematic, against 2%), and 5 pF already fails at typical and
``fast_hot``. The core's schematic without any wire loads reads 2.14% at
2 pF and ``fast_hot`` (``signoff sim ... wake --schematic``), a miss, so the
limit holds on the drawn core, with its extracted capacitance, and with
little to spare. The pin table states 2 pF as the limit, and the row
``settle_csource`` runs the wake bench at 2 pF at every corner. Allowing
10 pF or more needs a charge path for the pin at wake-up that bypasses the
mirror.

With the wake-up charge path
----------------------------

The figures above predate the wake-up charge path, which now charges the pin
through three helper diodes while the series switch is held open (the note
on the fixed hold with a large source). The same wake bench on the core's
schematic (``signoff sim signoff/flocco.toml wake --schematic --corner
typical,slow_cold,fast_hot -j 2 --at csource=5p``, and the runs in that
note at 2 and 10 pF) now gives:

========= ========= ============== ==================
csource   Corner    settle_err_pct first_clk_err_pct
========= ========= ============== ==================
2 pF      fast_hot  0.010          0.010
5 pF      typical   0.018          0.014
5 pF      slow_cold 0.024          0.012
5 pF      fast_hot  0.12           0.010
10 pF     typical   1.09           0.0074
10 pF     slow_cold 0.071          0.0066
10 pF     fast_hot  7.60 (miss)    0.128
========= ========= ============== ==================

Every figure is at 16 uA. With 10 pF at ``fast_hot`` the masked
periods 3 to 8 still run short, but the first ``clk`` periods are within
0.13% of settled. The pin table therefore allows 10 pF, the row
``first_clk`` judges the first ``clk`` periods at 2 and 10 pF, and
``settle_csource`` judges every period from the third on at 5 pF, the most
at which the masked periods settle as well.
