Corner crossings
================

The sign-off corners put slow process with low supply and cold, and fast
process with high supply and heat. The specification's ranges allow other
combinations, so each block's shortest benches were also run at the
crossings below. The configuration is ``design/crossings.toml``, which has
corners of its own and copies of the specification's rows and the
project's own rows with the same limits. ``make crossings`` runs it with
``signoff run design/crossings.toml --only spec -j 4``. It is not part of CI.
It was run on the core's schematic and on the extracted core.

============== ======= ====== ====== ====== ====== =====================================
Crossing       Process Supply Temp.  R      C      Case
============== ======= ====== ====== ====== ====== =====================================
slow_cold      ss      1.71 V -40 C  high   high   slow and cold, as in sign-off
fast_hot_low   ff      1.71 V 125 C  low    low    fast and hot at low supply
slow_low_rc    ss      1.8 V  27 C   low    low    slow transistors, fast passives
fast_high_rc   ff      1.8 V  27 C   high   high   fast transistors, slow passives
============== ======= ====== ====== ====== ====== =====================================

Benches ``tune``, ``wake``, ``leak``, ``rewake`` and ``wake_1u`` were run at
each crossing. The supply and mismatch benches were not run.

Results on the drawn core
-------------------------

Every row is met at every crossing on the extracted core, with the output
stage, the pd shaper and the logic on their netlists (one run of
``signoff run design/crossings.toml --only spec -j 5``, 1457 s, on the core
with the high-threshold wake-up helpers). The stretch goal for linearity
(2%) is met too. The lowest f(32 uA) is still the sign-off corner
``slow_cold``, and the latest start-up at 32 uA is ``fast_hot_low``.

================================== ============= ========= ============ =========== ============
Row (figure, worst of its runs)    Limit         slow_cold fast_hot_low slow_low_rc fast_high_rc
================================== ============= ========= ============ =========== ============
``range_low`` (MHz)                at most 4     0.889     1.437        1.201       1.017
``range_high`` (MHz)               at least 20   22.47     36.04        29.34       26.82
``monotonic`` (%)                  at least 0    12.44     12.39        12.15       12.92
``linearity`` (%)                  at most 5     1.55      1.52         1.77        1.08
``startup_1u`` (periods)           at most 2     0.91      0.83         0.80        0.74
``startup_32u`` (periods)          at most 2     1.36      1.82         1.57        1.37
``settle`` (%)                     at most 2     0.011     0.009        0.017       0.013
``settle_csource`` (%, 5, 10 pF)   at most 2     0.17      0.39         1.02        0.37
``startup_csource`` (periods)      at most 2     1.42      1.91         1.61        1.44
``function`` (cycles)              exactly 8     8         8            8           8
``power`` (uW, printed)            at most 400   161.8     200.0        183.3       196.8
``leakage`` (uA)                   at most 0.5   0.0011    0.0933       0.0014      0.0037
``rewake_short`` (cycles)          exactly 8     8         8            8           8
``rewake_long`` (cycles)           exactly 8     8         8            8           8
``reset_release`` (ns)             at least 0    49.8      40.3         43.8        42.8
``reset_rail`` (V)                 at least 1.5  1.662     1.618        1.724       1.712
``function_1u`` (cycles)           exactly 8     8         8            8           8
``clock_rise_1u`` (ns)             at most 1.5   0.24      0.26         0.20        0.25
``clock_fall_1u`` (ns)             at most 1.5   0.045     0.052        0.048       0.039
================================== ============= ========= ============ =========== ============

``startup_csource`` (2 to 7 pF at 32 uA) and ``settle_csource`` (5 and
10 pF at 16 uA) are rows of the sign-off configuration too. With the
earlier standard helpers at 40/0.65, ``startup_csource`` missed at
``fast_hot_low`` with 2.12 periods (note "Start-up with a few pF on the
source"), which is why the row was added. No other block stopped working or
missed a row at a crossing.

Results on the schematic
------------------------

Every row is met at every crossing. The only miss is the stretch goal for
linearity (2%) at ``slow_low_rc``, where the linearity error reads 2.01%.
With fast passives the timing capacitors are small, so the ring runs faster
at every current and the curve bends more at the top. ``power`` is printed
only, because the specification bounds it at typical.

All figures come from the schematic, from one run of the configuration
(923 s on two cores). Note that ``flocco_core`` was taken from its schematic
as it stood in the work tree during the run, after its estimated wire loads
had been taken out for the drawn core. At ``slow_cold`` the frequency at
1 uA therefore reads 0.977 MHz here against 0.960 MHz in the ``wake_1u``
bench of the sign-off configuration with those loads in place.

================================== ============= ========= ============ =========== ============
Row (figure)                       Limit         slow_cold fast_hot_low slow_low_rc fast_high_rc
================================== ============= ========= ============ =========== ============
``range_low`` (MHz)                at most 4     0.977     1.679        1.359       1.128
``range_high`` (MHz)               at least 20   24.00     41.30        32.37       29.46
``monotonic`` (%)                  at least 0    12.12     12.16        11.89       12.78
``linearity`` (%)                  at most 5     1.82      1.75         2.01        1.20
``startup_1u`` (periods)           at most 2     0.32      0.03         0.07        0.09
``startup_32u`` (periods)          at most 2     0.63      0.48         0.52        0.48
``settle`` (%)                     at most 2     0.022     0.014        0.014       0.007
``function`` (cycles)              exactly 8     8         8            8           8
``power`` (uW, printed)            at most 400   160.2     180.0        175.0       180.6
``leakage`` (uA)                   at most 0.5   0.00018   0.0142       0.00022     0.00034
``rewake_short`` (cycles)          exactly 8     8         8            8           8
``rewake_long`` (cycles)           exactly 8     8         8            8           8
``reset_release`` (ns)             at least 0    16.3      6.4          8.6         8.7
``reset_rail`` (V)                 at least 1.5  1.711     1.711        1.801       1.801
``function_1u`` (cycles)           exactly 8     8         8            8           8
``clock_rise_1u`` (ns)             at most 1.5   0.21      0.23         0.18        0.21
``clock_fall_1u`` (ns)             at most 1.5   0.078     0.077        0.080       0.064
================================== ============= ========= ============ =========== ============

The benches also print these figures, which no row judges:

================================== ========= ============ =========== ============
Figure                             slow_cold fast_hot_low slow_low_rc fast_high_rc
================================== ========= ============ =========== ============
``ictl`` pin at 32 uA (V)          0.437     0.679        0.615       0.642
frequency at 16 uA (MHz)           13.06     22.39        17.76       15.59
core ``ck`` rise at 1 uA (ns)      3.20      3.39         2.12        3.29
``ready`` to first ``clk`` (ns)    76.5      44.6         56.2        64.1
================================== ========= ============ =========== ============

The ``ictl`` pin keeps its 0.4 V budget at ``slow_cold`` with 37 mV to spare,
and no crossing comes closer. The leakage at ``fast_hot_low`` is below the
0.0156 uA of the sign-off ``fast_hot`` corner, because the supply is lower.
