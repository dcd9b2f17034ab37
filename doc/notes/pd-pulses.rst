pd pulses shorter than a sleep
==============================

Before the shaper, the pd pin fanned out straight to the core (its stage
clamps, the bias and the wake-up timer) and to the output stage (the
``vddl`` header, the rail clamp and the reset generator). Each receiver has
its own threshold and speed. A pulse of a few nanoseconds, shorter than the
10 ns sleep of the datasheet, was long enough for the fast stage clamps to
disturb the ring but too short for the counter's reset, so the converter saw
a shortened ``clk`` period that was not masked. A rise of pd in the high
phase of ``clk`` also cut the ``clk`` pulse, which is why the datasheet asked
that pd rise only while ``clk`` was low. A controller's glitch on pd keeps
to no such rule. We ran the pulse bench once on the macro
just before the shaper (with its core and output stage already redrawn), at
typical, with the bench's pds probe tied to pd, and counted its record with
the post's own functions, taking the counter's reset (``rst_n``) in place of
the shaper's output. That count ran as a script outside the project. Three of the twenty
pulses broke the row: the 3, 8 and 15 ns pulses early in the high phase of
``clk`` each cut a ``clk`` pulse to 8.9 ns against a settled 12.7 ns. The
0.3 and 1 ns pulses did not reach half of vdd at the pin, which then carried
the 0.3 pF of the ``vddl`` header's gate behind the bench's kit buffer, and
every other pulse reset the counter. That sweep did not meet the unmasked
short period of a 2 ns pulse, which needs a narrower range of widths than
its five points.

The fix is the pd shaper (design description, section pd shaper). Both
blocks now see the same event, ``pds``, which either does not move at all or
rises early in a low phase of ``ck`` and stays high for a whole sleep. The
pulse bench sweeps pd pulses of 0.3 to 15 ns at four phases after a ``clk``
rise through the whole macro at 32 uA, in two runs a corner (the two phases
in the high phase of ``clk``, then the two in the low phase), and the row ``pd_pulses`` counts every
unmasked ``clk`` period more than 2% off settled, every partial ``clk`` pulse
and every wake that masks other than eight cycles.

Two things about the bench were not obvious. The pulses must meet a known
phase of ``clk`` at every corner, so the deck measures the time since the
last ``clk`` rise and the ``clk`` period with analog trackers and fires each
pulse at a share of the period. Its latch and pulse counter are XSPICE
digital primitives, because an analog latch in B-sources settled at a level
between its states when its own release cleared its timer. And a pulse must
not wait for a fixed slot, since a full wake takes about thirteen periods
while an ignored pulse needs only a few, so each pulse is armed after 3.5
quiet ``clk`` periods with ``ready`` high.
