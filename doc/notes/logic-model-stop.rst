Ring model edges at sleep entry
===============================

In the first runs of the logic bench the ring model's ``ck`` did not simply
fall when ``pd`` rose. The model parks its phase by pulling it back to its
start value with a 100 ps time constant, and on the way it passed through
every cycle that the wake had run, so ``ck`` rang. At a 0.5 ns time step the
thresholded ``ck`` showed three or four pulses of 30 to 80 ps within 0.3 ns
of the ``pd`` crossing (``logic.vcd`` of the logic bench, typical). The
circuit does not do this. A rise of ``pd`` in the high phase ends the
``clk`` pulse about 1 ns later, with no further edge.

The model now blanks ``ck`` at a lower ``pd`` level (0.3 vdd) than the one
at which it parks the phase (0.5 vdd). By the time the phase starts to run
back, the output is already held low, and on a wake the phase is parked
again before the output is released. A scale of one minus the sleep weight
alone would not do, because it leaves ``ck`` near half the rail while that
weight passes 0.5. After the change, the shortest ``ck`` pulse in the
logic bench's record is 6.1 ns, the one that a ``pd`` rise cuts short, and
the next are 9.0 ns and longer (run
``signoff sim signoff/flocco.toml logic --corner typical``).

The checker still leaves unjudged every ``ck`` and ``gck`` pulse that
starts within 0.5 ns of the ``pd`` rise, and judges the ``ck`` pulse that
the rise cuts short only up to the rise, because ``rst_n`` falls one bridge
delay after ``pd`` and ends ``gck`` there. A ``gck`` pulse later in the
sleep still counts, as does a ``gck`` pulse that ends before the ``pd`` rise
in that cut pulse, so a runt made by the latch is caught.

The tolerance of 0.5 ns covers the bridges, which add 0.1 ns at the
threshold of ``ck`` and ``pd``, 0.1 ns in the reset gate and 0.1 ns at the
outputs of ``d_cosim``. It is small against the shortest settled high
phase, about 19 ns at 32 uA.
