Start-up with a few pF on the source
====================================

The row ``startup_32u`` holds the first ring edge after pd falls at 32 uA
within 2 settled periods, and the pin rules allow up to 10 pF on the
control source. With the helpers at 40/0.65 (standard pfets, 120/0.65 in
all) the row was met with the tune bench's 1 pF, but at ff, 1.71 V, 125 C
the first edge came at 2.01, 2.09, 2.12, 2.12 and 2.06 periods with 2, 3,
4, 5 and 7 pF (wake bench, ``signoff sim design/crossings.toml wake
--corner fast_hot_low --at control=32u --at csource=2p,3p,4p,5p,7p``, core
extracted, the other leaves from their netlists). At ``fast_hot`` the worst
was 1.91 periods with 4 pF (every leaf extracted). Every wake still masked
eight cycles, and no row judged the first edge with those sources.

Cause
-----

In the wake-up window the helpers alone carry Ictl, so the pin comes to
the helpers' rest and not to its running voltage. At 32 uA, ff, 1.71 V,
125 C the 120/0.65 helpers rest at 0.874 V against 0.712 V for a diode of
the input device's 40/1 (DC operating point of the devices alone), and the
extracted pin runs at 0.695 V. With 2 to 7 pF the window of about 17 ns is
long enough to bring the pin and ``vbp`` near that rest (0.854 V and 0.887 V
with 4 pF when the window closed). After the window only the source drains
the excess, at Ictl, and until then the copies run below Ictl and the ring
starts late. With 10 pF the pin does not reach the rest in the window, and
with 1 pF the excess drains at once.

Helpers that rest lower are weaker near the running voltage, which leaves
a 10 pF pin short when the window closes (third period at 16 uA 5.9% short
with the helpers at L 1). A high-threshold pfet of larger W/L charges the
pin as hard when it is far below its running voltage but falls off faster
near it, so it comes to rest lower for the same charge delivered in the
window.

Attempts
--------

The sizes were first tried by editing the helper devices in the extracted
netlist of the core (the landed drawing, all other parasitics kept) and
running the copied wake deck of that crossing in ngspice, at 32 uA with
4 pF for the first edge and at 16 uA with 10 pF for the third period
(positive is long).

================================= ============ ================
Helpers (W/L in all)              First edge   Third period
================================= ============ ================
standard 120/0.65 (landed)        2.12         +1.10%
standard 120/1                    1.75         -5.9%
hvt 120/0.65                      1.73         -5.93%
hvt 120/0.5                       1.94         -1.49%
hvt 120/0.45                      2.05         -0.11%
hvt 120/0.4                       2.17         +1.25%
standard 60/1 with hvt 60/0.4     2.01         -0.20%
hvt 160/0.9                       1.67         -6.30%
hvt 180/1                         1.68         -5.22%
hvt 180/0.8                       1.81         -2.59%
hvt 240/0.8                       1.99         +0.85%
hvt 240/1                         1.87         -0.10%
================================= ============ ================

The standard 120/1 third period is the crossing run of the note "Helper
strength for a 10 pF source". Only hvt 240/1 met the first edge with
margin and kept the third period within a tenth of its value on the landed
sources. The same edit at the other corners gave a first edge of at most
1.79 periods at ``fast_hot`` and 1.50 at typical (2 to 7 pF) and 1.41 at
``slow_cold`` (4 and 7 pF only), and a third period within 0.80% at 16 uA
with 10 pF.

Fix
---

The helpers are four hvt units of 60/1 (240/1 in all), at 0.800 V of rest
at 32 uA, ff, 1.71 V, 125 C (DC operating point of the devices alone). One
pair stays under the bias rows and the other sits in a new row under the
timer row, so the core grew from 84.6 by 99.0 um to 84.6 by 109.8 um. The
macro keeps its outline, because the output stage and the logic over it are
taller. Core DRC and LVS (``signoff run signoff/flocco_core.toml --only
drc,lvs``) and the macro's DRC, LVS and LEF check pass, and Magic's antenna
check is clean.

Results on the drawn core (``signoff sim signoff/flocco.toml wake --corner
typical,slow_cold,fast_hot``, every leaf extracted), before and after:

==================================== ========== ========== ==========
Figure                               typical    slow_cold  fast_hot
==================================== ========== ========== ==========
``startup_csource`` before           1.75       1.71       1.91
``startup_csource`` after            1.52       1.43       1.83
``settle_csource`` before (%)        0.040      0.014      0.819
``settle_csource`` after (%)         0.639      0.172      0.796
``first_clk`` after (%)              0.0067     0.021      0.070
==================================== ========== ========== ==========

The "before" rows are the landed sources (the row's own run, and the last
clean-clone CI run for ``settle_csource``). With 10 pF at 16 uA the third
period now runs 0.64% short at typical, where it was 0.04% long, because
the helpers rest lower there too. The worst case of the row, at
``fast_hot``, improved a little and is now 0.80% long (0.82% short
before). At 32 uA with 10 pF the masked periods 3 to 5 run up to 5.1% long
at ``fast_hot`` (3.7% before), and the first two ``clk`` periods stay
within 0.070%.

At ff, 1.71 V, 125 C (``make crossings``, core extracted and the other
leaves from their netlists) the first edge comes at 1.84 to 1.91 periods
with 2 to 7 pF, the third period at 16 uA is within 0.39% with 5 and 10 pF,
and every row of the crossings configuration is met.
At 1 uA with 10 pF and the ideal source the first two ``clk`` periods are
within 0.047% (``signoff sim signoff/flocco.toml wake_1u --corner
typical,slow_cold,fast_hot --at csource=10p``, extracted).
