Wake-up charge too slow for a 10 pF source at fast_hot
======================================================

The wake-up hold is timed by a weak pfet that ramps a gate capacitor, so it
lasts a fixed time (14 ns at ``fast_hot`` to 23 ns at ``slow_cold``) and not as long as the pin
needs. The helper diode has the input device's type and W/L, so it cannot
overcharge a small source, but for the same reason it charges a large one
slowly: at ``fast_hot`` it delivers only about 350 uA into the pin once the pin
has passed 0.4 V. With 10 pF the pin is still far below its running voltage
when the switch closes, the input diode takes the rest of the charge, and the
copies run fast for many periods.

The first two ``clk`` periods (``first_clk``) with 10 pF on the source:

========== ========= =================== ================================
Current    Corner    first_clk_err_pct   shortest ring period, high phase
========== ========= =================== ================================
16 uA      typical   0.037               21.9 ns, 7.17 ns
16 uA      slow_cold 0.0041              49.8 ns, 15.2 ns
16 uA      fast_hot  4.72 (miss)         8.88 ns, 3.50 ns
32 uA      typical   0.052               17.7 ns, 6.28 ns
32 uA      slow_cold 0.020               32.3 ns, 11.2 ns
32 uA      fast_hot  3.50 (miss)         8.31 ns, 3.37 ns
========== ========= =================== ================================

Command: ``signoff sim signoff/flocco.toml wake --schematic --corner
typical,slow_cold,fast_hot -j 2 --at control=16u,32u --at csource=2p,10p``.
These are schematic figures. Every 2 pF case meets the row with under 0.012%.

Attempts in the same kind of run, on ring period 9 at ``fast_hot``, 10 pF:

================================= ============== =============== ================
Hold and helper                   16 uA          32 uA           First edge, 32 uA,
                                                                 1 pF
================================= ============== =============== ================
10 ns, 30/1                       -13.98%        not run         1.01 periods
20 ns, 30/1                       -4.06%         -3.15%          1.44 periods
10 ns, 60/1                       -5.86%         -4.18%          1.23 periods
14 ns, 40/1 (the design)          -4.72%         -3.50%          1.30 periods
================================= ============== =============== ================

A longer hold or a wider helper buys little at 10 pF and costs start-up at
1 pF, where ``startup_32u`` allows 2 periods. A helper wide enough to charge
10 pF within the hold overcharges a 1 pF source, and no fixed hold suits
both.

Fix. The helper was made three units of 40/1 in parallel, and its gate and
``vbp`` are now joined to the pin through full transmission gates, enabled by
a window ``charge = !(pd | timer)`` that a small NOR gate makes from the
timer, in place of the stack of two nfet switches of the first version. The
two changes were made together, and which of them carries the gain was not
run apart. In pd the window is
closed and the helper's gate is at vdd, so nothing conducts.

Results of ``signoff sim signoff/flocco.toml wake --schematic --corner
typical,slow_cold,fast_hot -j 2 --at control=16u,32u --at csource=2p,10p``
(two runs, one for ``fast_hot``), on the schematic:

========== ========= ================= ==================== =================
Current    Corner    first_clk, 2 pF   first_clk, 10 pF     Shortest ck period
                                                            and high phase
========== ========= ================= ==================== =================
16 uA      typical   0.0052%           0.0074%              54.4, 18.5 ns
16 uA      slow_cold 0.0049%           0.0066%              75.0, 26.1 ns
16 uA      fast_hot  0.010%            0.128%               34.5, 11.6 ns
32 uA      typical   0.0024%           0.010%               31.9, 11.4 ns
32 uA      slow_cold 0.0051%           0.014%               41.5, 15.2 ns
32 uA      fast_hot  0.012%            0.035%               24.1, 8.7 ns
========== ========= ================= ==================== =================

The wider helper costs start-up at a small source, as the attempts above
showed: ``startup_32u`` is 1.64 periods at ``fast_hot`` (``signoff sim
signoff/flocco.toml tune --schematic --corner fast_hot``), inside its limit
of 2. The shortest ``ck`` period, in the last column, comes in the masked
periods with 10 pF at 16 uA, where the pin is still a little low when the
switch closes. The leakage in pd stays at 0.017 uA at ``fast_hot``
(``leak`` bench, same kind of run).
